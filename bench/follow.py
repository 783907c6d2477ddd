#!/usr/bin/env python3
"""Shows a command bench's output while signoff sim runs it: signoff writes the bench's stdout and
stderr to command.log in the run's folder as they come, and prints nothing itself until the end.
Usage: follow.py 'GLOB' PID -- the logs matching GLOB written after the start, until PID ends."""
import glob
import os
import sys
import time

POLL_S = 2.0


def running(pid):
    """PID alive and not a zombie (the shell that started it waits for it only after this ends)."""
    try:
        with open("/proc/%d/stat" % pid) as fh:
            return fh.read().rsplit(")", 1)[1].split()[0] != "Z"
    except (OSError, IndexError):
        return False


def started(pid):
    """PID's start time (s since the epoch), to 10 ms; now if it cannot be read."""
    try:
        with open("/proc/%d/stat" % pid) as fh:
            ticks = int(fh.read().rsplit(")", 1)[1].split()[19])
        with open("/proc/stat") as fh:
            boot = int(next(l for l in fh if l.startswith("btime")).split()[1])
        return boot + ticks / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError, StopIteration):
        return time.time()


def main():
    pattern, pid = sys.argv[1], int(sys.argv[2])
    start = started(pid)
    files = {}                            # path: (file, text not yet ended by a newline)
    try:
        while True:
            alive = running(pid)
            for path in sorted(glob.glob(pattern)):
                if path not in files:
                    try:
                        if os.path.getmtime(path) < start - 1:
                            continue     # an earlier run's, until signoff empties its folder
                        files[path] = [open(path, errors="replace"), ""]
                    except OSError:
                        continue
                    print("== %s" % path, flush=True)
                entry = files[path]
                entry[1] += entry[0].read()
                *lines, entry[1] = entry[1].split("\n")
                for line in lines:
                    print("   " + line, flush=True)
            if not alive:
                break
            time.sleep(POLL_S)
    except KeyboardInterrupt:
        pass
    for fh, rest in files.values():
        if rest:
            print("   " + rest, flush=True)
        fh.close()


if __name__ == "__main__":
    main()
