* LUT sweep: ${device} at ${process}, ${temp} C
* One instance per body bias plane of this session. Drain and gate follow the masters vdm and
* vgm through unity-gain VCVS copies, whose branch currents are the terminal
* currents. A pfet is driven with every sign flipped (gain -1), so the masters
* run in the source-referred, sign-flipped frame that the LUT stores.
.lib "${library}" ${process}
.temp ${temp}

vdm dm 0 dc 0 pwl(0 0 1 0)
vgm gm 0 dc 0 pwl(0 0 1 0)
${instances}
.control
set num_threads=1
set filetype=binary
set appendwrite
option reltol=1e-5 abstol=1e-15 vntol=1e-9

* Currents: Vds inner, Vgs outer, every body plane at once, in two sweeps
* with a finer Vds step near zero
save ${dc_saves}
dc vdm 0 ${vds_fine_max} ${vds_fine_step} vgm ${vgs_min} ${vgs_max} ${vgs_step}
write dc.raw
dc vdm ${vds_start} ${vds_max} ${vds_step} vgm ${vgs_min} ${vgs_max} ${vgs_step}
write dc.raw
${dc_small}
delete all

* Charges: Vds ramps down from the top at each charge Vgs, then one Vgs ramp
* and, in the session that holds plane 0, one Vbs ramp
* The initial operating point takes each source's dc value, so dc and pwl
* are altered together.
save ${tran_saves}
alter vdm dc = ${vds_max}
foreach vgs ${charge_vgs}
  alter vgm dc = $$vgs
  alter @vgm[pwl] = [ 0 $$vgs 1 $$vgs ]
  alter @vdm[pwl] = [ ${vds_ramp} ]
  tran ${tstep} ${vds_stop} 0 ${tstep}
  write ramp_vds.raw
  destroy all
end
alter vdm dc = 0
alter @vdm[pwl] = [ 0 0 1 0 ]
alter vgm dc = ${vgs_min}
alter @vgm[pwl] = [ ${vgs_ramp} ]
tran ${tstep} ${vgs_stop} 0 ${tstep}
write ramp_vgs.raw
destroy all
${vbs_block}
.endc
.end
