* ---------------------------------------------------------------------------
* seq.sp    Sequencer on kit cells, wake-up and power-down
* ---------------------------------------------------------------------------

.include $ROOT/build/seq/cutwake_seq.spice

.param tedge = 0.5n
.param ten_on = 203n
.param ten_off = 2u

* Supply and drivers
VVPWR vpwr 0 {vccd}
VCLK  clk_s   0 PULSE(0 {vccd} 0 {tedge} {tedge} {10n-tedge} 20n)
VRST  rst_s   0 PWL(0 0 50n 0 {50n+tedge} {vccd})
VEN   en_s    0 PWL(0 0 {ten_on} 0 {ten_on+tedge} {vccd} {ten_off} {vccd} {ten_off+tedge} 0)
RCLK  clk_s   clk   500
RRST  rst_s   rst_n 1k
REN   en_s    en    1k

* HOLD = 68
RH6 hold6 vpwr 1k
RH5 hold5 0    1k
RH4 hold4 0    1k
RH3 hold3 0    1k
RH2 hold2 vpwr 1k
RH1 hold1 0    1k
RH0 hold0 0    1k

* Count mode, window outputs low
RBOOST   boost   0 1k
RRELEASE release 0 1k
RLOW     low     0 1k

XSEQ clk rst_n en hold6 hold5 hold4 hold3 hold2 hold1 hold0 boost release low pd split prebias pgood boost_mode
+    vpwr 0 cutwake_seq

* Shifter input load, estimate
CPD      pd      0 10f
CSPLIT   split   0 10f
CPREBIAS prebias 0 10f
CPGOOD   pgood   0 10f
CBOOST   boost_mode 0 10f

.tran 1n 2.2u
.save v(en) v(pd) v(split) v(prebias) v(pgood) i(VVPWR)

* Reset state
.meas tran reset_pd_v      find v(pd)      at=40n
.meas tran reset_split_v   find v(split)   at=40n
.meas tran reset_prebias_v find v(prebias) at=40n
.meas tran reset_pgood_v   find v(pgood)   at=40n

* Wake-up from the EN edge
.meas tran t_en_on   when v(en)='vccd/2' rise=1
.meas tran t_pd_on   when v(pd)='vccd/2' fall=1
.meas tran t_sp_on   when v(split)='vccd/2' fall=1
.meas tran t_pg_on   when v(pgood)='vccd/2' rise=1
.meas tran t_pb_rise when v(prebias)='vccd/2' rise=1
.meas tran t_pb_fall when v(prebias)='vccd/2' fall=1
.meas tran t_pd_fall_ns     param='(t_pd_on - t_en_on)*1e9'
.meas tran t_split_fall_ns  param='(t_sp_on - t_en_on)*1e9'
.meas tran t_pgood_rise_ns  param='(t_pg_on - t_en_on)*1e9'
.meas tran prebias_width_ns param='(t_pb_fall - t_pb_rise)*1e9'
.meas tran prebias_lead_ns  param='(t_pb_rise - t_pd_on)*1e9'
.meas tran split_cycles     param='(t_sp_on - t_pd_on)/20n'

* Power-down from the EN edge
.meas tran t_en_off  when v(en)='vccd/2' fall=1
.meas tran t_pd_off  when v(pd)='vccd/2' rise=1
.meas tran t_sp_off  when v(split)='vccd/2' rise=1
.meas tran t_pg_off  when v(pgood)='vccd/2' fall=1
.meas tran t_off_pd_rise_ns    param='(t_pd_off - t_en_off)*1e9'
.meas tran t_off_split_rise_ns param='(t_sp_off - t_en_off)*1e9'
.meas tran t_off_pgood_fall_ns param='(t_pg_off - t_en_off)*1e9'
.meas tran off_prebias_v find v(prebias) at=2.19u

* VCCD current, clock running
.meas tran i_off avg i(VVPWR) from=100n to=200n
.meas tran i_run avg i(VVPWR) from=300n to=600n
.meas tran vccd_off_ua param='-i_off*1e6'
.meas tran vccd_run_ua param='-i_run*1e6'

.end
