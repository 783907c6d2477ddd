#!/usr/bin/env bash
# Godwit-clock: the kit and tools a command needs, else one line and exit 2.
# usage: bench/need.sh TOOL...
if [ -z "${PDK_ROOT:-}" ]; then
  echo "godwit: PDK_ROOT is not set: set it to the folder that holds the asap7 kit (asap7/models/osdi/bsimcmg.osdi)" >&2
  exit 2
fi
if [ ! -f "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" ]; then
  echo "godwit: PDK_ROOT=$PDK_ROOT holds no asap7/models/osdi/bsimcmg.osdi (the kit's BSIM-CMG model)" >&2
  exit 2
fi
for tool in "$@"; do
  command -v "$tool" >/dev/null 2>&1 || { echo "godwit: '$tool' is not on PATH" >&2; exit 2; }
done
