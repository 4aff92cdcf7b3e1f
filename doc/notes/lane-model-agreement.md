# Lane against the model: read eye height and sampling margin

The lane bench now takes its codes from the logic. It runs the block decks at the corner, trains the controller
logic on the lane model at the lane's own arrival, and then runs the transistor lane deck with the codes found.
Both sides then describe the same read, so the model's figures can be held against the transistors'.

- The logic trains with the read latency at 19.137 ns, the lane's read time (47.137 ns) less seven ck250
  periods, so the arrival has the same phase on the ck250 grid. Its gate position p becomes the lane's enable from
  UI p + 56 for the mission hold of 67 UI.
- Model pin 4 stands for the lane's DQ, with pins 3 and 5 for neighbours A and C. Its trims and the delay code go
  to the lane.
- After training, the memory die sends the lane's own read burst on pin 4 and the lane's neighbour bursts on
  pins 3 and 5 (PRBS7 from the seeds of benches/lane.py), and the model reports the eye height and sampling margin
  of pin 4 for that read.
- On the transistor side the same figures are taken from the lane's waveforms at the sampler input, with the
  instants from the lane's sampler clock and the apertures and thresholds of the corner's parameter file. The
  definitions are those of doc/model.rst.

The error is the magnitude of the difference in % of the transistor value. Runs of
`signoff sim signoff/aargate.toml lane --corner tt|ss|ff` (build/signoff/lane_tt, lane_ss and lane_ff), model with
parameters from the schematics in the same run against the schematic lane:

| corner | codes (trim R/F, delay, gate position) | eye height, transistors / model (mV) | error | sampling margin, transistors / model (ps) | error | relative insertion (ps) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0/0, 14, 38 | 108.7 / 108.3 | 0.36 % | 225.6 / 229.3 | 1.64 % | +30.9 | 627 |
| ss | 0/0, 10, 38 | 112.1 / 119.2 | 6.33 % | 218.2 / 226.7 | 3.87 % | +18.6 | 520 |
| ff | 0/0, 21, 38 | 115.4 / 115.6 | 0.22 % | 226.0 / 231.1 | 2.23 % | +36.9 | 682 |

The transistor margin is the R sampler's at every corner (F has 245.4, 229.3 and 234.7 ps). Every lane read
returned its 64 bits with no error, and so did the model's read of the same burst. The CPU seconds are those of
every child process: block runs 231, 156 and 216 s, Verilator build 38 to 52 s, and the lane deck 353, 325 and
414 s at tt, ss and ff.

The largest difference is the eye height at ss, where the model is 7 mV high. We have not traced it. Two known
omissions of the model bear on it: its step tables come from a read deck with the sampler clocks held, so they
carry no kickback, and its aperture comes from a 300 ps input ramp while dqdly's own edges are slower at ss
(doc/model_parameters.rst, Limits).
