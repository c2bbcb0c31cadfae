* ---------------------------------------------------------------------------
* miller.sp    Split Miller network, replicas and switches
* ---------------------------------------------------------------------------

.include ../cells/cutwake_miller.spice
.include ../cells/cutwake_pass.spice

.param tpd = 50n tramp = 1u tsplit = 2u slew = 4e6 rlogic = 2k

VIN   vin  0 {vdd}

* ---------------------------------------------------------------------------
* Pass gate at 1 mA, VOUT at 1.8 V
* ---------------------------------------------------------------------------

VPOUT pout  0 1.8
VPG   pgate 0 1.5
VPOFF poff  0 0
xpass pgate pout poff vin poff vin 0 cutwake_pass

* ---------------------------------------------------------------------------
* Wake-up: PD falls, pre-bias, VOUT ramp, restore
* ---------------------------------------------------------------------------

VPD   pd_s    0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
VPDN  pdn_s   0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd})
VSP   sp_s    0 pwl(0 {vdd} {tsplit} {vdd} {tsplit+1n} 0)
VSPN  spn_s   0 pwl(0 0 {tsplit} 0 {tsplit+1n} {vdd})
VPB   pb_s    0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {tpd+240n} {vdd} {tpd+241n} 0)
VPBN  pbn_s   0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0 {tpd+240n} 0 {tpd+241n} {vdd})
RPD   pd_s    pd    {rlogic}
RPDN  pdn_s   pdn   {rlogic}
RSP   sp_s    sp    {rlogic}
RSPN  spn_s   spn   {rlogic}
RPB   pb_s    pb    {rlogic}
RPBN  pbn_s   pbn   {rlogic}

* replica bias line, on when PD falls
IREP  vin   nrep  pwl(0 0 {tpd} 0 {tpd+5n} 10u)
XMREP nrep  nrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=5 ps=5

* gate held by an amplifier stand-in at the 1 mA gate voltage
VGSET gset  0 1.5
RGSET gset  gate 100k
xgate gate  vout pd pdn pb vin 0 cutwake_pass

* VOUT ramps through CP at 4 V/us once plate A has settled
VRAMP vramp 0 pwl(0 0 {tramp} 0 {tramp+1.8/slew} 1.8)
RRAMP vramp vout 10

* follower output held at the 1 mA gate voltage
VFOL  fol 0 1.5
RFOL  fol f 100
xmiller gate vout y a f nrep sp spn pb pbn pd pdn 0 vin 0 cutwake_miller

* ---------------------------------------------------------------------------
* Switches, RZ and capacitors on forced nodes
* ---------------------------------------------------------------------------

* Plate A, Y and the follower output are driven from sources, so each
* switch carries only the current of the source beside it.

VON   on  0 {vdd}
VOFF  off 0 0
VDROP drop 0 10m
VOUT2 out2 0 dc 1.8 ac 1

VA2   xsplit_a 0 2.0
EC2   xsplit_f 0 xsplit_a drop 1
VG4   g4 0 2.0
EG4   xsplit.vpre_g 0 g4 drop 1
xsplit g4 out2 xsplit_y xsplit_a xsplit_f off on off on off off on 0 vin 0 cutwake_miller

VA3   xrest_a 0 2.0
EY3   xrest_y 0 xrest_a drop 1
VGR   grest 0 2.0
xrest grest out2 xrest_y xrest_a xrest_f off off on off on off on 0 vin 0 cutwake_miller

EA1   xpd_a 0 vin drop 1
xpd   vin 0 xpd_y xpd_a xpd_f off on off off on on off 0 vin 0 cutwake_miller

.control
set num_threads=1
let vin_v = @VIN[dc]

* pass gate at 1 mA
dc VPG 1.0 $&vin_v 1m
let ipass = i(VPOUT)
meas dc vgate_1ma_v when ipass=1e-3 cross=last
set vgate_1ma = $&vgate_1ma_v
alter VGSET dc = $vgate_1ma

* switch resistance over the plate range
dc VA2 1.0 $&vin_v 10m
let ron_s2 = -10m/i(VA2)
meas dc ron_s2_max_ohm max ron_s2
dc VA3 1.0 $&vin_v 10m
let ron_s3 = -10m/i(VA3)
meas dc ron_s3_max_ohm max ron_s3
op
let ron_s1_ohm = 10m/i(EA1)
let rz_kohm = -10m/i(VGR)/1e3
print ron_s1_ohm rz_kohm

* CS and CP
ac lin 1 100k 100k
let cs_pf = imag(i(VG4))/(2*pi*100e3)*1e12
let cp_pf = imag(i(VA2))/(2*pi*100e3)*1e12
let cc_pf = cs_pf + cp_pf
let cs_over_cc = cs_pf/cc_pf
print cs_pf cp_pf cc_pf cs_over_cc

* wake-up
tran 1n 2.3u
meas tran vpre_g_v find v(xmiller.vpre_g) at=0.99u
meas tran gate_prebias_v find v(gate) at=290n

* pre-bias switch at VPRE_G
set vpre_g = $&vpre_g_v
alter VG4 dc = $vpre_g
op
let ron_s4_ohm = -10m/i(VG4)
print ron_s4_ohm

* pass current at VPRE_G with VOUT at 0 V
alter VPG dc = $vpre_g
alter VPOUT dc = 0
op
let ipass_prebias_ua = i(VPOUT)*1e6
print ipass_prebias_ua
.endc

.end
