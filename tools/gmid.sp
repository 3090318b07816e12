* sg13_lv gm/ID sweep: nmos and pmos at five lengths, and the bulk-driven pair at its bias
.lib cornerMOSlv.lib mos_tt

* sweep devices: W = 5 um, |VDS| = 0.5 V, VSB = 0
vgn gn 0 0
vgp gp 0 0
vdn dn 0 0.5
vdp dp 0 -0.5
xn1 dn gn 0 0 sg13_lv_nmos w=5u l=0.5u
xn2 dn gn 0 0 sg13_lv_nmos w=5u l=1u
xn3 dn gn 0 0 sg13_lv_nmos w=5u l=2u
xn4 dn gn 0 0 sg13_lv_nmos w=5u l=5u
xn5 dn gn 0 0 sg13_lv_nmos w=5u l=10u
xp1 dp gp 0 0 sg13_lv_pmos w=5u l=0.5u
xp2 dp gp 0 0 sg13_lv_pmos w=5u l=1u
xp3 dp gp 0 0 sg13_lv_pmos w=5u l=2u
xp4 dp gp 0 0 sg13_lv_pmos w=5u l=5u
xp5 dp gp 0 0 sg13_lv_pmos w=5u l=10u

* bulk-driven pair device, gate at VSS, drain at 0.1 V, 15 nA tail share: the planned 15/15 um
* and the 10/30 um of the OTA, bulk at VDD/2 (G1) and at the 0.40 V internal common mode (G2 to G4)
vbh bh 0 0.6
vbl bl 0 0.4
vdpair dpair 0 0.1
ith 0 sh 15n
itl 0 sl 15n
irh 0 rh 15n
irl 0 rl 15n
xqh dpair 0 sh bh sg13_lv_pmos w=15u l=15u
xql dpair 0 sl bl sg13_lv_pmos w=15u l=15u
xrh dpair 0 rh bh sg13_lv_pmos w=10u l=30u
xrl dpair 0 rl bl sg13_lv_pmos w=10u l=30u

* device quantities for wrdata
.save v(gn) v(gp) v(sh) v(sl) v(rh) v(rl)
.save @n.xqh.nsg13_lv_pmos[ids] @n.xqh.nsg13_lv_pmos[gm] @n.xqh.nsg13_lv_pmos[gmb] @n.xqh.nsg13_lv_pmos[gds]
.save @n.xql.nsg13_lv_pmos[ids] @n.xql.nsg13_lv_pmos[gm] @n.xql.nsg13_lv_pmos[gmb] @n.xql.nsg13_lv_pmos[gds]
.save @n.xrh.nsg13_lv_pmos[ids] @n.xrh.nsg13_lv_pmos[gm] @n.xrh.nsg13_lv_pmos[gmb] @n.xrh.nsg13_lv_pmos[gds]
.save @n.xrl.nsg13_lv_pmos[ids] @n.xrl.nsg13_lv_pmos[gm] @n.xrl.nsg13_lv_pmos[gmb] @n.xrl.nsg13_lv_pmos[gds]
.save @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gmb] @n.xn1.nsg13_lv_nmos[gds]
.save @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gmb] @n.xn2.nsg13_lv_nmos[gds]
.save @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gmb] @n.xn3.nsg13_lv_nmos[gds]
.save @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gmb] @n.xn4.nsg13_lv_nmos[gds]
.save @n.xn5.nsg13_lv_nmos[ids] @n.xn5.nsg13_lv_nmos[gm] @n.xn5.nsg13_lv_nmos[gmb] @n.xn5.nsg13_lv_nmos[gds]
.save @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gmb] @n.xp1.nsg13_lv_pmos[gds]
.save @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gmb] @n.xp2.nsg13_lv_pmos[gds]
.save @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gmb] @n.xp3.nsg13_lv_pmos[gds]
.save @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gmb] @n.xp4.nsg13_lv_pmos[gds]
.save @n.xp5.nsg13_lv_pmos[ids] @n.xp5.nsg13_lv_pmos[gm] @n.xp5.nsg13_lv_pmos[gmb] @n.xp5.nsg13_lv_pmos[gds]

.control
set wr_singlescale
set wr_vecnames
foreach t 0 27 70
  option temp=$t
  dc vgn 0 1.2 0.01
  wrdata gmid_nmos_{$t}
  + @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gmb] @n.xn1.nsg13_lv_nmos[gds]
  + @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gmb] @n.xn2.nsg13_lv_nmos[gds]
  + @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gmb] @n.xn3.nsg13_lv_nmos[gds]
  + @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gmb] @n.xn4.nsg13_lv_nmos[gds]
  + @n.xn5.nsg13_lv_nmos[ids] @n.xn5.nsg13_lv_nmos[gm] @n.xn5.nsg13_lv_nmos[gmb] @n.xn5.nsg13_lv_nmos[gds]
  dc vgp 0 -1.2 -0.01
  wrdata gmid_pmos_{$t}
  + @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gmb] @n.xp1.nsg13_lv_pmos[gds]
  + @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gmb] @n.xp2.nsg13_lv_pmos[gds]
  + @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gmb] @n.xp3.nsg13_lv_pmos[gds]
  + @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gmb] @n.xp4.nsg13_lv_pmos[gds]
  + @n.xp5.nsg13_lv_pmos[ids] @n.xp5.nsg13_lv_pmos[gm] @n.xp5.nsg13_lv_pmos[gmb] @n.xp5.nsg13_lv_pmos[gds]
  op
  echo pair temp $t
  print v(sh) @n.xqh.nsg13_lv_pmos[gm] @n.xqh.nsg13_lv_pmos[gmb] @n.xqh.nsg13_lv_pmos[gds]
  print v(sl) @n.xql.nsg13_lv_pmos[gm] @n.xql.nsg13_lv_pmos[gmb] @n.xql.nsg13_lv_pmos[gds]
  print v(rh) @n.xrh.nsg13_lv_pmos[gm] @n.xrh.nsg13_lv_pmos[gmb] @n.xrh.nsg13_lv_pmos[gds]
  print v(rl) @n.xrl.nsg13_lv_pmos[gm] @n.xrl.nsg13_lv_pmos[gmb] @n.xrl.nsg13_lv_pmos[gds]
end
.endc
.end
