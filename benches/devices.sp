sopxo device table at the amplifier's bias points
vds_n dn 0 0.3
vds_p dp 0 {vdd - 0.3}
vsup sup 0 {vdd}
vgs_n gn 0 0.6
vgs_p sup gp 0.6
xshort dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlong dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp dp gp sup sup sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
foreach vgs 0.3 0.45 0.6
  alter vgs_n dc = $vgs
  alter vgs_p dc = $vgs
  op
  let tag = $vgs * 100
  let id_s = @m.xshort.msky130_fd_pr__nfet_01v8_lvt[id] / 5 * 1e6
  let id_l = @m.xlong.msky130_fd_pr__nfet_01v8_lvt[id] / 5 * 1e6
  let id_p = @m.xp.msky130_fd_pr__pfet_01v8_lvt[id] / 5 * 1e6
  let gmc_s = @m.xshort.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xshort.msky130_fd_pr__nfet_01v8_lvt[cgg] * 1e-9
  let gmc_l = @m.xlong.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xlong.msky130_fd_pr__nfet_01v8_lvt[cgg] * 1e-9
  let gmc_p = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp.msky130_fd_pr__pfet_01v8_lvt[cgg] * 1e-9
  let vt_s = @m.xshort.msky130_fd_pr__nfet_01v8_lvt[vth]
  let vt_l = @m.xlong.msky130_fd_pr__nfet_01v8_lvt[vth]
  let vt_p = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]
  echo "vt_n015 = $&vt_s"
  echo "vt_n05 = $&vt_l"
  echo "vt_p035 = $&vt_p"
  echo "id_n015_ua_per_um_$&tag = $&id_s"
  echo "id_n05_ua_per_um_$&tag = $&id_l"
  echo "id_p035_ua_per_um_$&tag = $&id_p"
  echo "gm_per_cgg_n015_ms_per_pf_$&tag = $&gmc_s"
  echo "gm_per_cgg_n05_ms_per_pf_$&tag = $&gmc_l"
  echo "gm_per_cgg_p035_ms_per_pf_$&tag = $&gmc_p"
end
.endc
.end
