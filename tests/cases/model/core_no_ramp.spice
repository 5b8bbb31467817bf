* core_no_ramp.spice   weimod_core whose timing node is named otherwise

.subckt weimod_core vdd vss vctrl ibias vref pd rst trip
xtcap vss rst timing weimod_tcap
cwtiming timing vss 100f
.ends weimod_core
