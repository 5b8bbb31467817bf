* core_two.spice   weimod_core defined twice

.subckt weimod_core vdd vss vctrl ibias vref pd rst trip
xtcap vss rst ramp weimod_tcap
.ends weimod_core

.subckt weimod_core vdd vss vctrl ibias vref pd rst trip
xtcap vss rst ramp weimod_tcap
.ends weimod_core
