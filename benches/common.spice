* ----------------------------------------------------------------------------
* common.spice   Bench sources shared by every bench
* ----------------------------------------------------------------------------

* supply
vdd vdd 0 {vdd}

* bias generator
* One output branch of the chip's bias distribution, an nfet_01v8 sink left on
* through power-down. The sink pair is long so that its mismatch stays near
* 0.5 % of ibias, and the cascode holds ibias still as the pin follows vdd.
* The weak vcas diode sets the sink's Vds about 120 mV above its Vdsat and
* leaves the cascode about 110 mV at ss_cold, where the pin sits lowest
* (0.41 V).
iref   vdd nref 2u
icas   vdd vcas 0.5u
xnvcas vcas vcas 0    0 sky130_fd_pr__nfet_01v8 L=20 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xncref nref vcas nrefs 0 sky130_fd_pr__nfet_01v8 L=1  W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnref  nrefs nref 0   0 sky130_fd_pr__nfet_01v8 L=12 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnsink nsinks nref 0  0 sky130_fd_pr__nfet_01v8 L=12 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xncas  ibias vcas nsinks 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* control voltage through the error amplifier's 10 kOhm
vvctrl vctrl_src 0 {vc}
rvctrl vctrl_src vctrl 10k

* reference, 0.5 V behind 1 kOhm
vvref vref_src 0 0.5
rvref vref_src vref 1k
