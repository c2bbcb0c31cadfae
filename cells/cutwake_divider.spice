* ---------------------------------------------------------------------------
* cutwake_divider.spice    Feedback divider, window tap and minimum load
* ---------------------------------------------------------------------------

.subckt cutwake_divider VOUT FB TAP VSS

* 36 equal units, 2.5 kOhm each
* Every unit is drawn alike, heads included, so that FB stays at exactly two
* thirds and TAP at 25/36 of VOUT over the corners. Units of two lengths would
* shift the ratio by their differing head resistance.

* VOUT to TAP
XR01 VOUT N01  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68 $ 2.5 kOhm at tt; 2.85 um wide, ratio 3 sigma 2.0 mV at VOUT with the heads
XR02 N01  N02  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR03 N02  N03  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR04 N03  N04  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR05 N04  N05  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR06 N05  N06  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR07 N06  N07  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR08 N07  N08  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR09 N08  N09  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR10 N09  N10  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR11 N10  TAP  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68

* TAP to FB
XR12 TAP  FB   VSS sky130_fd_pr__res_high_po w=2.85 l=20.68

* FB to VSS
XR13 FB   N13  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR14 N13  N14  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR15 N14  N15  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR16 N15  N16  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR17 N16  N17  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR18 N17  N18  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR19 N18  N19  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR20 N19  N20  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR21 N20  N21  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR22 N21  N22  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR23 N22  N23  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR24 N23  N24  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR25 N24  N25  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR26 N25  N26  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR27 N26  N27  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR28 N27  N28  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR29 N28  N29  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR30 N29  N30  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR31 N30  N31  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR32 N31  N32  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR33 N32  N33  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR34 N33  N34  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR35 N34  N35  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68
XR36 N35  VSS  VSS sky130_fd_pr__res_high_po w=2.85 l=20.68

.ends cutwake_divider
