* ${title}: one instance a cell, each point alone by alter
* Every cell idles at 0 V until a point alters its supply, inputs and load.
.lib "${library}" ${process}
.temp ${temp}
.options reltol=${reltol} abstol=${abstol}
${includes}
${instances}
.control
set num_threads=1
${analyses}
.endc
.end
