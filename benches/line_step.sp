supply steps in settled drowsy
* ============================================================================
* line_step.sp: full-range supply steps in settled drowsy
* ============================================================================

.param iload = 0
.param vlow = 1.62  vhigh = 1.98
.include $ROOT/cells/parents/wire_loads.sp
.include $ROOT/cells/parents/bandgap.sp
.include $ROOT/cells/parents/shunt_regulator.sp

* The replica copies one cell's current 261,887 times, so the default gmin
* would be copied with it.
.option gmin=1e-15

* ---------------------------------------------------------------- supplies
* Entry at the low end, then the whole range up and down with 1 us edges and
* again with 100 ns edges, each edge followed by a 13 us hold. The entry's
* boost moves vset by about 2 mV, which settles over the next 7 us.
vvcc  vcc  0 pwl(0 {vlow} 10u {vlow} 11u {vhigh} 24u {vhigh} 25u {vlow}
+ 38u {vlow} 38.1u {vhigh} 51.1u {vhigh} 51.2u {vlow} 64.2u {vlow})
vvccd vccd vcc 0

* ---------------------------------------------------------------- bias
* reset code 8, the high pin tied to vcc through 1 kOhm
rtrim3 vcc trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
xbandgap vcc 0 vtap pbias ref_ok bandgap
xtap     vcc 0 vtap trim3 trim2 trim1 trim0 vset trim_tap

* ---------------------------------------------------------------- entry
* footer off and boost on at 0.5 us, boost off 2.2 us later, 1 ns edges. The
* boost drive sits on vcc, so boost_n follows the steps as the sequencer's
* output would.
vfooter footer_drive 0 pwl(0 {vlow} 0.5u {vlow} 0.501u 0)
rfooter footer_drive footer_on 1k
vboost boost_drive vcc pwl(0 0 0.5u 0 0.501u {-vlow} 2.7u {-vlow} 2.701u 0)
rboost boost_drive boost_n 1k

* ---------------------------------------------------------------- regulator
xshunt  vcc  0 vset vss_mem pbias boost_n shunt_regulator
xfooter vccd 0 vss_mem footer_on footer

* ---------------------------------------------------------------- load
xreplica vcc vss_mem 0 leakage_replica
xcarray  vss_mem 0 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
iload vcc vss_mem dc {iload}

* ---------------------------------------------------------------- wire estimates
* as in housewren_bias
cwire_vtap      vtap      0 {wire_vtap}
cwire_vset      vset      0 {wire_vset}
cwire_pbias     pbias     0 {wire_pbias}
cwire_boost_n   boost_n   0 {wire_boost_n}
cwire_footer_on footer_on 0 {wire_footer_on}
cwire_vss_mem   vss_mem   0 {wire_vss_mem}

.nodeset v(xbandgap.pgate)={vlow-1.15} v(pbias)={vlow-1.15}
.nodeset v(xbandgap.va)=0.765 v(xbandgap.vb)=0.765 v(vtap)=0.34
* Without guesses for vx, da and vset the kit's resistor model went out of
* range in gmin stepping at sf_cold, and without skew and timer the start-up
* could settle with ref_ok low.
.nodeset v(xbandgap.xamp.vx)=0.55 v(xbandgap.xamp.da)=0.52 v(vset)=0.305
.nodeset v(xbandgap.xstartup.skew)=0 v(xbandgap.xstartup.timer)={vlow}
.nodeset v(vss_mem)=0 v(xshunt.gate)=0 v(xshunt.xota.mgate)=0.62
+ v(xshunt.xota.mirror)=0.62 v(xshunt.xsink.drive)=0.1

* Every edge is a PWL corner, so a 40 ns step limit in the holds read the
* same figures within 0.05 mV as 10 ns, in a quarter of the time.
.tran 10n 64.2u 0 40n

.control
set num_threads=1

* Where Newton fails, the operating point is taken from a power-up of the
* circuit. The default 10 us of it ended before ref_ok at ss_cold.
optran 1 1 1 100n 60u 0
save v(vcc) v(vss_mem) v(vset) v(ref_ok) v(xbandgap.pgate) v(xbandgap.va) v(xbandgap.vb)
run
set wr_singlescale
set wr_vecnames
wrdata line_step.txt v(vcc) v(vss_mem) v(vset) v(ref_ok)
.endc

.end
