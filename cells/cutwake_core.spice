* ---------------------------------------------------------------------------
* cutwake_core.spice    Drawn core: bias, amplifier, Miller network, follower
* ---------------------------------------------------------------------------
.include cutwake_bias.spice
.include cutwake_ota.spice
.include cutwake_miller.spice
.include cutwake_follower.spice

.subckt cutwake_core VREF FB GATE VOUT PD_HV PD_HV_N SPLIT_HV SPLIT_HV_N PREBIAS_HV PREBIAS_HV_N BOOST_ON WBIAS IBIAS VIN VSS
xbias     IBIAS NBIAS VOUT NREP WBIAS PD_HV PD_HV_N SPLIT_HV SPLIT_HV_N PREBIAS_HV_N VIN VSS             cutwake_bias
xota      VREF FB GATE NBIAS BOOST_ON VIN VSS                                                          cutwake_ota
xmiller   GATE VOUT Y A F NREP SPLIT_HV SPLIT_HV_N PREBIAS_HV PREBIAS_HV_N PD_HV PD_HV_N BOOST_ON VIN VSS cutwake_miller
xfollower Y A F NREP SPLIT_HV SPLIT_HV_N PREBIAS_HV_N BOOST_ON VIN VSS                                 cutwake_follower
.ends cutwake_core
