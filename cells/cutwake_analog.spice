* ---------------------------------------------------------------------------
* cutwake_analog.spice    Cutwake analog blocks, wired
* ---------------------------------------------------------------------------
* Included by the benches; the leaf blocks come from the sign-off cell list.
.include cutwake_core.spice

.subckt cutwake_analog VIN VCCD VSS VOUT VREF IBIAS PD PD_N SPLIT SPLIT_N PREBIAS PREBIAS_N
+ BOOST BOOST_N RELEASE LOW FB_TAP FB

* Supply guard and level shifters
xguard        VCCD FORCE VIN VSS                                      cutwake_guard
xshift_pd     PD PD_N PD_HV PD_HV_N FORCE VIN VSS                     cutwake_levelshift
xshift_split  SPLIT SPLIT_N SPLIT_HV SPLIT_HV_N FORCE VIN VSS         cutwake_levelshift
* Inputs swapped, so that FORCE drives PREBIAS_HV and BOOST_HV low
xshift_pre    PREBIAS_N PREBIAS PREBIAS_HV_N PREBIAS_HV FORCE VIN VSS cutwake_levelshift
xshift_boost  BOOST_N BOOST BOOST_HV_N BOOST_HV FORCE VIN VSS         cutwake_levelshift

* Core
xcore VREF FB GATE VOUT PD_HV PD_HV_N SPLIT_HV SPLIT_HV_N PREBIAS_HV PREBIAS_HV_N BOOST_ON WBIAS
+ IBIAS VIN VSS cutwake_core

* Pass device, divider and window
* FB_TAP is brought out apart from FB for the loop probe; the macro joins them.
xpass   GATE VOUT PD_HV PD_HV_N PREBIAS_HV VIN VSS cutwake_pass
xdiv    VOUT FB_TAP TAP VSS                    cutwake_divider
xwindow VOUT TAP VREF WBIAS PD_HV PD_HV_N PREBIAS_HV PREBIAS_HV_N BOOST_HV BOOST_HV_N BOOST_ON
+ RELEASE LOW VCCD VIN VSS cutwake_window

* Wire estimates between the core and the schematic blocks
cwire_gate GATE VSS 60f  $ estimate, 150 um route to the pass array
cwire_vout VOUT VSS 120f $ estimate, output strap
cwire_fb   FB   VSS 20f  $ estimate, divider tap to the pair
cwire_tap  TAP  VSS 20f  $ estimate, divider tap to the window
.ends
