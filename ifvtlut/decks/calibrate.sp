* Driver waveform calibration at ${corner}
* Each member: a ramp drives ifvt_inv_1 (x0), which drives the driver x1 with
* its extra loads, which drives the cell under test x2 with its fanout. Ideal
* members drive a copy of x2 and its fanout from a pwl source instead.
.lib "${library}" ${process}
.temp ${temp}
.include "${cells}/ifvt_inv_1.spice"
.include "${cells}/ifvt_inv_4.spice"
.options reltol=1e-4
vdd vdd 0 ${vdd}
${members}
.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
${measures}
.endc
.end
