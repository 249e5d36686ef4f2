* behavioural stand-in for debugging the loop only
* Phase in cycles integrates on cphase; each stage lags the one before by an eighth of a cycle.
.subckt ring vdd vss pd vctrl band2 band1 band0 o1p o1n o2p o2n o3p o3n o4p o4n
.param f_fastest=1.2g step=1.2 kf=2.2
bcode code vss v = (v(band2) > 0.9 ? 4 : 0) + (v(band1) > 0.9 ? 2 : 0) + (v(band0) > 0.9 ? 1 : 0)
bphase vss phase i = f_fastest / pwr(step, v(code)) * exp(-kf * (v(vctrl) - 0.8))
cphase phase vss 1
bo1p o1p vss v = v(vdd) - (v(vdd) - v(vctrl)) * (0.5 - 0.5 * tanh(3 * sin(2 * pi * v(phase))))
bo1n o1n vss v = v(vdd) - (v(vdd) - v(vctrl)) * (0.5 + 0.5 * tanh(3 * sin(2 * pi * v(phase))))
bo2p o2p vss v = v(vdd) - (v(vdd) - v(vctrl)) * (0.5 - 0.5 * tanh(3 * sin(2 * pi * (v(phase) - 0.125))))
bo2n o2n vss v = v(vdd) - (v(vdd) - v(vctrl)) * (0.5 + 0.5 * tanh(3 * sin(2 * pi * (v(phase) - 0.125))))
bo3p o3p vss v = v(vdd) - (v(vdd) - v(vctrl)) * (0.5 - 0.5 * tanh(3 * sin(2 * pi * (v(phase) - 0.25))))
bo3n o3n vss v = v(vdd) - (v(vdd) - v(vctrl)) * (0.5 + 0.5 * tanh(3 * sin(2 * pi * (v(phase) - 0.25))))
bo4p o4p vss v = v(vdd) - (v(vdd) - v(vctrl)) * (0.5 - 0.5 * tanh(3 * sin(2 * pi * (v(phase) - 0.375))))
bo4n o4n vss v = v(vdd) - (v(vdd) - v(vctrl)) * (0.5 + 0.5 * tanh(3 * sin(2 * pi * (v(phase) - 0.375))))
.ends ring
