* Timed paths of sta/chain.v at ${corner}
* Every instance of the netlist, taken from cells/*.spice with the same
* connectivity. Each input is an edge in the library's driver waveform whose
* 20 % to 80 % time is the OpenSTA input slew, and each output carries the
* set_load capacitance.
.lib "${library}" ${process}
.temp ${temp}
${includes}

* Supplies: VPWR and VPB on vpwr, VGND and VNB on ground
vpwr vpwr 0 ${vdd}

* Inputs rise at ${rise_start} s and fall at ${fall_start} s
${sources}

* Cells
${instances}

* Output loads
${loads}

.control
option ${options}
tran ${step} ${stop} 0 ${max_step}
${measures}
${prints}
.endc
.end
