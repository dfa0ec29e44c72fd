footer exit discharge
* ============================================================================
* footer_exit.sp: vss_mem discharge through the footer at exit
* ============================================================================

.include $ROOT/cells/parents/wire_loads.sp

* The replica copies its single devices' currents, gmin included.
.option gmin=1e-15

* ---------------------------------------------------------------- supplies
vvccd vccd 0 {vdd}
vvcc  vcc  0 {vdd}

* footer_on from a gate output, 200 ps edge through 1 kOhm
vfooter footer_drive 0 pwl(0 0 1n 0 1.2n {vdd})
rfooter footer_drive footer_on 1k

* ---------------------------------------------------------------- footer and load
* The meter carries everything that the footer takes from vss_mem.
vmeter  vss_mem footer_mem 0
xfooter vccd 0 footer_mem footer_on footer

* replica of the other cells and 4 pF for the idle 16 x 16 array, 150 pF at tt
xreplica vcc vss_mem 0 leakage_replica
xcarray  vss_mem 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
.ic v(vss_mem)=0.342

* wire estimates, as in housewren_bias
cwire_footer_on footer_on 0 {wire_footer_on}
cwire_vss_mem   vss_mem   0 {wire_vss_mem}

* ---------------------------------------------------------------- drowsy footer
* held off at the top of the trim range, on a supply of its own
vvccd_off vccd_off 0 {vdd}
voff      off_mem  0 0.342
roff      0 off_on 1k
xoff      vccd_off 0 off_mem off_on footer

* ---------------------------------------------------------------- on-resistance probe
* 1 mA into a second footer held on
xprobe vccd 0 probe vccd footer
iprobe vcc probe dc 1m

.tran 10p 30n

.control
set num_threads=1
save v(vss_mem) v(footer_on) v(vccd) v(probe) i(vmeter) i(vvccd_off) i(voff)
run

* exit time
let on_share = v(footer_on) / v(vccd)
meas tran t_edge when on_share=0.5 rise=1
meas tran v_edge find v(vss_mem) when on_share=0.5 rise=1
let above = v(vss_mem) gt 0.02
let t_low = vecmax(time * above)
let exit_ns = (t_low - t_edge) * 1e9

* A footer that never pulls vss_mem below 20 mV reads as a miss.
if t_low > 29n
  echo "vss_mem never fell below 20 mV"
  let exit_ns = 1000
end

* A footer that is already on at the edge has discharged vss_mem before it.
if v_edge < 0.33
  echo "vss_mem was below 330 mV at the edge"
  let exit_ns = 1000
end

* peak current
* The charge through the meter must account for the discharge, 48 to 54 pC
* over the corners, so that a meter outside the footer's path cannot pass.
meas tran q_meter integ i(vmeter) from=0 to=30n
let charge_pc = q_meter * 1e12
let peak_ma = vecmax(abs(i(vmeter))) * 1e3
if charge_pc < 40
  echo "the meter carried less than 40 pC"
  let peak_ma = 1000
end

* on-resistance
meas tran v_probe find v(probe) at=30n
let footer_ohm = v_probe / 1e-3

* drowsy currents, settled
meas tran i_driver avg i(vvccd_off) from=20n to=30n
meas tran i_off avg i(voff) from=20n to=30n
let driver_leak_ua = abs(i_driver) * 1e6
let footer_off_na = abs(i_off) * 1e9

print exit_ns peak_ma charge_pc footer_ohm driver_leak_ua footer_off_na
.endc

.end
