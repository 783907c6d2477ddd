# make lock: 41 minutes with no output, and no table when the row missed

What failed: on a fresh clone, `make lock` printed its command line and then nothing for 41
minutes; `signoff sim` then exited 1 (row locks_tt missed, 51.9 ps) and make stopped before the
recipe's next line, so the table was never printed.

Causes:
- `signoff sim` prints nothing until every run has ended. A command bench's stdout and stderr go,
  as they come, to `command.log` in the run's folder
  (`build/signoff/godwit.sim.loop/spec/loop/tt_ndiv_16.0/command.log`: the folder is named from the
  run's point, `--at ndiv=16` giving `16.0`), and the loop bench wrote its lines only at the end.
- The whole transistor run was one `.tran` that printed nothing while it ran. ngspice's output,
  once piped, is held in its buffer until it exits (a `while` loop of `echo` lines in a scratch
  deck, 2026-12-21: all nineteen lines came at once, 5.7 s after the start).
- The recipe's `signoff sim` line failed the recipe, so make ran no further line.

Fix:
- The bench runs the transient in segments of four REF cycles (`stop when time > ...`, then
  `resume`, in the deck's `.control`); each segment writes its new points and echoes a line that
  the bench reads through `stdbuf -oL` as it comes, and the bench prints one progress line a
  segment (REF cycle, the new cycles' phase errors, the largest of the last 32, injection or lock
  flag, time simulated) to its stdout, that is to `command.log`. Progress lines start `loop:`, so
  that signoff reads none of them as a figure (`name = number`) or an error.
- `bench/follow.py` shows the run's `command.log` from the moment signoff writes it until the
  `signoff sim` process ends; the recipe runs `signoff sim` in the background, follows it, waits
  for it, prints the table when this run wrote one, and exits with signoff's status (an
  interrupt stops signoff through its own handler).
- Segmenting costs nothing measurable: a five-stage kit inverter ring run 20 ns straight and in
  six segments (scratch decks, 2026-12-21) took 24215 and 24255 Newton iterations, its last edges
  0.02 ps apart.

ngspice workarounds met on the way (ngspice 45, scratch decks, 2026-12-21): `wrdata` with
`wr_singlescale` refuses vectors cut from the transient (`time[n0,n1]`: "Option 'singlescale'
not possible"), and without it crashed (exit -11) on the second segment: the segment's own time
vector is made the scale (`setscale s_t`) for its `wrdata`, then `time` again. A file name with a
vector's value needs it last (`wrdata seg_$&k` works, `seg_$&k.dat` writes `seg_`); each segment
has its own file, since the next segment's write could overtake the bench's read.
