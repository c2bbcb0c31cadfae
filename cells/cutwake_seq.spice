* ---------------------------------------------------------------------------
* cutwake_seq.spice    Sequencer netlist in co-simulation
* ---------------------------------------------------------------------------
* The synthesised netlist runs in Icarus with the kit's cell models (make seq
* builds build/seq/cutwake_seq.vvp). As kit transistors it lost counter
* carries in ngspice, because the netlist has no clock tree and a 0.5 ns step
* crossed a flop's hold window.

.subckt cutwake_seq CLK RST_N EN HOLD6 HOLD5 HOLD4 HOLD3 HOLD2 HOLD1 HOLD0 BOOST RELEASE LOW
+ PD SPLIT PREBIAS PGOOD BOOST_MODE VPWR VGND

* VCCD inputs to logic levels
* One threshold, with no unknown band: an unknown clock on an edge sets the
* kit flop models to X, which a wake run met at ff.
abridge_in [CLK RST_N EN HOLD6 HOLD5 HOLD4 HOLD3 HOLD2 HOLD1 HOLD0 BOOST RELEASE LOW]
+          [clk_d rst_n_d en_d hold6_d hold5_d hold4_d hold3_d hold2_d hold1_d hold0_d
+           boost_d release_d low_d] seq_in
.model seq_in adc_bridge(in_low=0.8 in_high=0.8 rise_delay=0.1n fall_delay=0.1n)

* The shell's ports run in this order, inputs first
aseq [clk_d rst_n_d en_d hold6_d hold5_d hold4_d hold3_d hold2_d hold1_d hold0_d boost_d release_d low_d]
+    [pd_n_d split_n_d prebias_d pgood_d boost_mode_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/cutwake_seq.vvp"]

* Outputs at the VCCD level, with a kit flop's edge
* Every digital output is low when the operating point is solved, before the
* first event. PD and SPLIT leave the shell inverted and are mapped back here,
* so that the operating point finds the macro powered down, as the
* asynchronous reset leaves it in silicon.
adac_inverted [pd_n_d split_n_d] [PD SPLIT]      seq_out_inverted
adac          [prebias_d pgood_d boost_mode_d] [PREBIAS PGOOD BOOST_MODE] seq_out
.model seq_out_inverted dac_bridge(out_low={vccd} out_high=0 out_undef={vccd} t_rise=0.2n t_fall=0.2n)
.model seq_out          dac_bridge(out_low=0 out_high={vccd} out_undef=0 t_rise=0.2n t_fall=0.2n)

.ends cutwake_seq
