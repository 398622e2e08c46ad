Design review: cases that held for the plan
===========================================

A second review of the plan (read against the specification, no simulation) raised two cases about the
sense amplifier's trim. Both held for the plan as written, and both still hold for the first-cut circuit. Each
is now a row of the project's own configuration (``signoff/macsum.toml``), measured by the offset bench
(``benches/offset.py``) on the schematic, and each stands in ``signoff/pending`` until it is met.

1. Trim found at one temperature or supply, used at another
-----------------------------------------------------------

The trim acts on the integration nodes, so its input-referred value scales with the pair's I/gm, which follows
absolute temperature and the supply; the threshold mismatch it cancels hardly moves. A code found at start-up
at one end of the range and kept while the die warms or the supply moves therefore leaves part of the offset
uncancelled. Every bench of the plan calibrated and decided at the same corner, so no row could show it.

What the project does with it: after the SAR search at the run's corner, the offset bench keeps the code,
moves the simulator's temperature to the other end of -20 to 85 C (both ends from 27 C), then the supply to the
other end of 1.0 to 1.32 V, and measures the residual at the count 0 and count 15 common modes there
(``offset.drift_residual_mv``). Rows: ``trim_drift`` (nominal devices, every corner) and ``trim_drift_mismatch``
(40 samples at ss_hot), both at most the 3 mV of the residual-offset row.

What was seen (schematic, ``signoff sim signoff/macsum.toml decide offset --corner ss_hot --samples 40``):
nominal devices 0.27 to 1.08 mV over the five corners; with mismatch 1.3 to 13.1 mV over 40 samples, 36 of them above 3 mV, most of it from
the temperature move. The case holds; the remedy (a trim referred at the inputs, or recalibration by the logic
before the drift exceeds the residual budget) is not built yet.

2. The trim budget does not close
---------------------------------

Three faults in the budget: a residual that scales with the trim's change over common mode (15 % of a
4-sigma offset is more than the residual allows), a search error of up to one LSB rather than half of one (the
SAR ends on the last code that does not cross), and a reach of 31 codes that falls short of four sigma.

What the project does with it: the offset bench measures the residual directly after the same SAR the logic
runs, at the count 0, 1, 8 and 15 common modes, so the full search error and the change over common mode are
both in the figure (``residual_offset``, locked). The reach over common mode is the project row ``trim_reach``
(``offset.reach_ratio``, at least 0.85, the plan's 15 %). Reach against sigma is the locked goal
``trim_cover_sigmas``.

What was seen (same run): pre-trim sigma 4.5 mV over 40 samples. The reach from mid code is 14.1 to 27.5 mV
over the corners with a step of 0.45 to 0.88 mV; its least, 14.1 mV at sf_cold, covers only 3.1 sigma (3.4 at
ss_hot, the sigma's corner) against the goal's 4. The reach at count 16 is only 0.35 to 0.77 of that at count 0
(five corners, nominal devices), and the offset itself moves with common mode, so the residual is 0.4 to 5.7 mV
and misses 3 mV in 21 of the 40 samples. The case holds for the residual, the reach over common mode and the
reach against sigma; all three stand in ``signoff/pending`` (the last as ``trim_cover_corners``: signoff's goal
takes the typical corner's range and passes, so ``benches/trim_cover.py`` prints the least-range figure).
The column's decisions still held in that run (no wrong decision in 40 samples, least margin 3.5 mV).
