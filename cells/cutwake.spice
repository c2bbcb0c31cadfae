* ---------------------------------------------------------------------------
* cutwake.spice    Cutwake macro, analog blocks and sequencer
* ---------------------------------------------------------------------------
.include cutwake_seq.spice
.include cutwake_analog.spice

.subckt cutwake VIN VCCD VSS VOUT VREF IBIAS CLK RST_N EN HOLD6 HOLD5 HOLD4 HOLD3 HOLD2 HOLD1 HOLD0
+ BOOST PGOOD

* Clock input buffer
xclkbuf CLK VSS VSS VCCD VCCD CLK_BUF sky130_fd_sc_hd__clkbuf_4

xseq CLK_BUF RST_N EN HOLD6 HOLD5 HOLD4 HOLD3 HOLD2 HOLD1 HOLD0 BOOST RELEASE LOW
+ PD SPLIT PREBIAS PGOOD BOOST_MODE VCCD VSS cutwake_seq

* True and complement from one net, so both shifter inputs switch together
xbuf_pd      PD         VSS VSS VCCD VCCD PD_T      sky130_fd_sc_hd__buf_2
xinv_pd      PD         VSS VSS VCCD VCCD PD_N      sky130_fd_sc_hd__inv_2
xbuf_split   SPLIT      VSS VSS VCCD VCCD SPLIT_T   sky130_fd_sc_hd__buf_2
xinv_split   SPLIT      VSS VSS VCCD VCCD SPLIT_N   sky130_fd_sc_hd__inv_2
xbuf_pre     PREBIAS    VSS VSS VCCD VCCD PREBIAS_T sky130_fd_sc_hd__buf_2
xinv_pre     PREBIAS    VSS VSS VCCD VCCD PREBIAS_N sky130_fd_sc_hd__inv_2
xbuf_boost   BOOST_MODE VSS VSS VCCD VCCD BOOST_T   sky130_fd_sc_hd__buf_2
xinv_boost   BOOST_MODE VSS VSS VCCD VCCD BOOST_N   sky130_fd_sc_hd__inv_2

xanalog VIN VCCD VSS VOUT VREF IBIAS PD_T PD_N SPLIT_T SPLIT_N PREBIAS_T PREBIAS_N BOOST_T BOOST_N
+ RELEASE LOW FB FB cutwake_analog
.ends
