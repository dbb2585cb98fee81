* Unseen points at ${temp} C: each instance on its own supply
* Each point has its own transient analysis on its own time scale.
.lib "${library}" tt
.temp ${temp}
.options reltol=1e-4
${includes}
${instances}
.control
set num_threads=1
${analyses}
.endc
.end
