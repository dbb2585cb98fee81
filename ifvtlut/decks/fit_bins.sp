* Model bins that ngspice selects at ${process}, one instance a device
.lib "${library}" ${process}
.temp 25
${instances}
.control
op
${shows}
.endc
.end
