* ----------------------------------------------------------------------------
* common.spice   Bench sources shared by every bench
* ----------------------------------------------------------------------------

* supply
vdd vdd 0 {vdd}

* bias generator: nfet_01v8 sink, left on through power-down
iref   vdd nref 2u
xnref  nref  nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink ibias nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control voltage through the error amplifier's 10 kOhm
vvctrl vctrl_src 0 {vc}
rvctrl vctrl_src vctrl 10k

* reference, 0.5 V behind 1 kOhm
vvref vref_src 0 0.5
rvref vref_src vref 1k
