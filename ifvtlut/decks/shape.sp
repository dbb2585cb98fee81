* Driver waveform shape at ${corner}: ifvt_inv_1 into four ifvt_inv_1, driven
* by ifvt_inv_1 from a ramp. The middle stage's output is the shape.
.lib "${library}" ${process}
.temp ${temp}
.include "${cells}/ifvt_inv_1.spice"
.options reltol=1e-4
vdd vdd 0 ${vdd}
va a 0 pwl(0 0 ${ramp} ${vdd} ${fall_start} ${vdd} ${fall_end} 0)
x0 a 0 0 vdd vdd b ifvt_inv_1
x1 b 0 0 vdd vdd y ifvt_inv_1
x2 y 0 0 vdd vdd z1 ifvt_inv_1
x3 y 0 0 vdd vdd z2 ifvt_inv_1
x4 y 0 0 vdd vdd z3 ifvt_inv_1
x5 y 0 0 vdd vdd z4 ifvt_inv_1
.control
set num_threads=1
set filetype=binary
tran ${tstep} ${tstop} 0 ${tmax}
write shape.raw v(y)
.endc
.end
