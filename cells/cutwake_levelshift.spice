* ---------------------------------------------------------------------------
* cutwake_levelshift.spice    VCCD to VIN shifter with force input
* ---------------------------------------------------------------------------

.subckt cutwake_levelshift IN IN_N OUT OUT_N FORCE VIN VSS

* Input pull-downs
* MNFG opens the IN_N leg while FORCE is high, so MNF never fights it.
XMNI  A    IN      VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=5 ps=5 $ overrides MPA at IN 1.6 V, ss -20 C
XMNIN B    IN_N    BS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2 as=2 pd=5 ps=5 $ matches MNI
XMNFG BS   FORCE_N VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=4 as=4 pd=9 ps=9 $ small drop in series with MNIN
XMNF  A    FORCE   VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=2 ps=2 $ full VIN drive, only fights MPA

* Cross-coupled loads
XMPA  A    B       VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ weak, so the input pair wins at ss
XMPB  B    A       VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ matches MPA

* Force inverter
XMNFI FORCE_N FORCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.21 as=0.21 pd=1.42 ps=1.42 $ static gate load only
XMPFI FORCE_N FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=2 ps=2 $ static gate load only

* OUT buffer from B
XMNB1 BB   B       VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=2 ps=2 $ drives the output stage gate, about 60 fF
XMPB1 BB   B       VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.25 as=1.25 pd=3.5 ps=3.5 $ rise matches fall
XMNB2 OUT  BB      VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=5 as=5 pd=11 ps=11 $ 1 pF in 3 ns at ss -20 C, 3.0 V
XMPB2 OUT  BB      VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 nf=5 ad=12.5 as=12.5 pd=26 ps=26 $ rise matches fall

* OUT_N buffer from A
XMNA1 AB   A       VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.5 as=0.5 pd=2 ps=2 $ as MNB1
XMPA1 AB   A       VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=1.25 as=1.25 pd=3.5 ps=3.5 $ as MPB1
XMNA2 OUT_N AB     VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=5 as=5 pd=11 ps=11 $ as MNB2
XMPA2 OUT_N AB     VIN  VIN sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 nf=5 ad=12.5 as=12.5 pd=26 ps=26 $ as MPB2

.ends
