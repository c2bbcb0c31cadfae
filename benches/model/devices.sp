kit compensation devices at the corner
* ---------------------------------------------------------------------------
* devices.sp    RZ, its boost-mode shunt and one MIM half unit
* ---------------------------------------------------------------------------

.param rz_w=2 rz_l=14.5 shunt_w=2 shunt_l=14.5 cap_w=35 cap_l=17.5

vres   res_top   0 dc 1
xres   res_top   0 0 sky130_fd_pr__res_high_po w={rz_w} l={rz_l}

vshunt shunt_top 0 dc 1
xshunt shunt_top 0 0 sky130_fd_pr__res_high_po w={shunt_w} l={shunt_l}

vcap   cap_top   0 dc 0 ac 1
xcap   cap_top   0 sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_l}

.control
op
let rz = -1 / i(vres)
let rshunt = -1 / i(vshunt)
print rz rshunt
ac lin 1 1meg 1meg
let cunit = imag(-i(vcap)) / (2 * pi * 1meg)
print cunit
.endc
.end
