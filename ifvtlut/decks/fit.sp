* Temperature law check: ${device} at ${process}, ${temp} C
* The body sits at the source. A pfet runs with every voltage negative, so
* that |Vgs| and |Vds| are those of the nfet.
.lib "${library}" ${process}
.temp ${temp}
vd d 0 dc ${vds}
vg g 0 dc ${vgs}
x1 d g 0 0 ${model} w=${w} l=${l}
.control
set filetype=binary
option ${options}

* Drain current at the threshold that the LUT gives
op
print i(vd)

* Fine Vgs sweep for ngspice's own threshold and conductance
save i(vd)
dc vg 0 ${sweep_stop} ${sweep_step}
write sweep.raw
.endc
.end
