* ============================================================================
* leakage_replica.sp: drowsy leakage and load of the other cells
* ============================================================================

.subckt leakage_replica vcc vss_mem vss

* ---------------------------------------------------------------- off devices
* mult = 261888 gives each device the mismatch of the whole population, and
* controlled sources copy its current 261,887 more times. With m = 261888 on the
* FETs their overlap and gate capacitance alone came to about 240 pF.
xmpd drain_pd  vss_mem vss_mem   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0 as=0 pd=0 ps=0 mult=261888
xmpu vss_mem   vcc     source_pu vcc sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0 as=0 pd=0 ps=0 mult=261888
xmpg vcc       vss     source_pg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0 as=0 pd=0 ps=0 mult=261888

* ---------------------------------------------------------------- current meters
* The pass gate is metered at its source, the storage node side, so that its
* copies carry what the cell passes into vss_mem. Metered at the bitline they
* also copied its bitline-to-wordline overlap, which never reaches vss_mem.
vmeter_pd vcc       drain_pd  0
vmeter_pu vcc       source_pu 0
vmeter_pg source_pg vss_mem   0

* ---------------------------------------------------------------- copies
fcopy_pd vcc vss_mem vmeter_pd 261887
fcopy_pu vcc vss_mem vmeter_pu 261887
fcopy_pg vcc vss_mem vmeter_pg 261887

* ---------------------------------------------------------------- rest of the load
* The real array would put about 1.4 nF on vss_mem (5.393 fF a cell in hold,
* 3.326 fF of it from vcc, mostly the gates of the two on devices). The
* specification's 150 pF is kept, split as the cell splits it: 92.5 pF from
* vcc and 57.5 pF to ground, with the 16 x 16 array included.
*
* bitcell_cap at tt (schematic) reads 76.6 pF from vcc and 102.3 pF in all for
* the devices and copies alone. The 16 x 16 array adds 0.85 pF from vcc.
* xcvcc makes up the remaining 15.0 pF from vcc, and with xcload vss_cap
* reads 150.0 pF at tt.
xcvcc  vcc     vss_mem sky130_fd_pr__cap_mim_m3_1 w=86.5  l=86.5
xcload vss_mem vss     sky130_fd_pr__cap_mim_m3_1 w=120   l=120

.ends leakage_replica
