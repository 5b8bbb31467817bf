* ----------------------------------------------------------------------------
* weimod.spice   Weimod whole circuit, analog macro and controller
* ----------------------------------------------------------------------------

.subckt weimod vdd vss vctrl ibias vref pd clk ton_end gate ready tmax

xcore vdd vss vctrl ibias vref pd rst trip weimod_core
xctrl clk ton_end trip pd gate rst ready tmax vdd vss weimod_ctrl

* estimated wire loads
cwrst  rst  vss 10f
cwtrip trip vss 10f

.ends weimod
