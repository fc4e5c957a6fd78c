# Trim sweep figures read twice

The trim bench reads the full scales that benches/trim.sp prints. The deck also prints `t_low` and `t_high` once for every code through its measures, and once the log reader refused a name printed twice, the trim bench stopped on every run. Seven of the 16 trim points of the first crossings run failed this way and were run again. The deck now echoes a line `sweep report` before its figures, and python/corvid_ramp/trim.py reads only what follows it.

The first crossings runner also read the figures from the lines that `signoff sim` prints, and expected `temp=` first where `dvdd=` came first, so it found no figure for the benches that take dvdd and stopped before it wrote the record. It now reads each run's own log in its folder, and signoff's table for the rows missed.
