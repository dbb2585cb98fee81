* Timed path of module ${module} from ${start} to ${end} at ${corner}
* Every instance of the mapped netlist, taken from cells/*.spice with the
* same connectivity. The start input is one edge in the library's driver
* waveform whose slew, by the library's thresholds, is the OpenSTA input slew, the other
* inputs hold the path's vector, and each output carries the set_load
* capacitance.
.lib "${library}" ${process}
.temp ${temp}
${includes}

* Supplies: VPWR and VPB on vpwr, VGND and VNB on ground
vpwr vpwr 0 ${vdd}

* Inputs
${sources}

* Cells
${instances}

* Output loads
${loads}

.control
option ${options}
tran ${step} ${stop} 0 ${max_step}
${measure}
print delay settled
.endc
.end
