* ---------------------------------------------------------------------------
* lane_load.spice    Lane driver load, NMOS mirror and capacitor
* ---------------------------------------------------------------------------
* A mirror drops out near 0 V, where an ideal sink would drive VOUT below ground.
* The deck sources a tenth of the load current into REF.

.subckt lane_load OUT REF VSS cload=200p
xdiode REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50  l=1 nf=5  ad=25  as=25  pd=51  ps=51  $ 2 mA reference at 20 mA
xsink  OUT REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=500 l=1 nf=50 ad=250 as=250 pd=501 ps=501 $ ten times the reference
cl OUT VSS {cload}
.ends
