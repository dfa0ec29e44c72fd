* ============================================================================
* bandgap_core.sp: Banba core, 1:8 PNP pair and resistors
* ============================================================================

.subckt bandgap_core va vb vss

* ---------------------------------------------------------------- PNPs
* Q1, one unit
xq1  vss vss va  sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, eight units as separate instances for their own mismatch draws
xq2a vss vss e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2  sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---------------------------------------------------------------- resistors
* Every resistor is a string of equal 18 kOhm units, w=1.41 l=12.15, so that the
* layout interdigitates equal units. The layout adds shorted dummies at both
* ends of the row, which LVS drops.

* R0, three units: Vt ln(8) / 54k = 1 uA PTAT
xr0a   vb    r0m1  vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr0b   r0m1  r0m2  vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr0c   r0m2  e2    vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15

* R1a on va, 29 units: 1.2 uA CTAT at VBE = 0.65 V. R1/R0 = 29/3 gives the
* flattest vset of the whole counts (bandgap_tc).
xr1a01 va    r1a01 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a02 r1a01 r1a02 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a03 r1a02 r1a03 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a04 r1a03 r1a04 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a05 r1a04 r1a05 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a06 r1a05 r1a06 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a07 r1a06 r1a07 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a08 r1a07 r1a08 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a09 r1a08 r1a09 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a10 r1a09 r1a10 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a11 r1a10 r1a11 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a12 r1a11 r1a12 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a13 r1a12 r1a13 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a14 r1a13 r1a14 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a15 r1a14 r1a15 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a16 r1a15 r1a16 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a17 r1a16 r1a17 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a18 r1a17 r1a18 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a19 r1a18 r1a19 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a20 r1a19 r1a20 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a21 r1a20 r1a21 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a22 r1a21 r1a22 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a23 r1a22 r1a23 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a24 r1a23 r1a24 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a25 r1a24 r1a25 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a26 r1a25 r1a26 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a27 r1a26 r1a27 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a28 r1a27 r1a28 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1a29 r1a28 vss   vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15

* R1b on vb, 29 units
xr1b01 vb    r1b01 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b02 r1b01 r1b02 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b03 r1b02 r1b03 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b04 r1b03 r1b04 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b05 r1b04 r1b05 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b06 r1b05 r1b06 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b07 r1b06 r1b07 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b08 r1b07 r1b08 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b09 r1b08 r1b09 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b10 r1b09 r1b10 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b11 r1b10 r1b11 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b12 r1b11 r1b12 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b13 r1b12 r1b13 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b14 r1b13 r1b14 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b15 r1b14 r1b15 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b16 r1b15 r1b16 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b17 r1b16 r1b17 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b18 r1b17 r1b18 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b19 r1b18 r1b19 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b20 r1b19 r1b20 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b21 r1b20 r1b21 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b22 r1b21 r1b22 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b23 r1b22 r1b23 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b24 r1b23 r1b24 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b25 r1b24 r1b25 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b26 r1b25 r1b26 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b27 r1b26 r1b27 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b28 r1b27 r1b28 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15
xr1b29 r1b28 vss   vss sky130_fd_pr__res_xhigh_po_1p41 l=12.15

.ends bandgap_core
