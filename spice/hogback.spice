* ----------------------------------------------------------------------------
* hogback.spice : hogback loop amplifier, macro top level
* ----------------------------------------------------------------------------
* Hand-written netlist of leaf cells. The test logic is the flow's routed
* netlist, whose ports come in the flow's order.

.include ../build/netlist/hb_testctrl.spice

.subckt hogback vdd vddd vss inp inn outp outn iref tin busp busn
+ tclk trst_n tmode tsel1 tsel0

* bias, with the bandgap loop closed at bgo (the bgloop bench opens it there)
.include bias_nodeset.spice
xbias   vdd vss iref ib1 ib2 ib3 ibcm ibf bgo bgo           hb_bias

* signal path
* Stage 1 outputs cross over so that outp is in phase with inp after three
* inverting stages.
xs1     vdd vss ap an s1n s1p ib1                           hb_stage1
xs2     vdd vss s1p s1n s2p s2n ib2 ibf                     hb_stage2
xs3     vdd vss s2p s2n outp outn ib3 vctl                  hb_stage3
xcmfb   vdd vss outp outn vctl ibcm                         hb_cmfb

* input selection
* The attenuator runs whenever the normal input is off, so it is settled at
* vdd/2 before the test switch closes and while it opens.
xswn    vdd vss inp inn ap an en_norm enb_norm              hb_inswitch
xswt    vdd vss attp attn ap an en_test enb_test            hb_inswitch
xatt    vdd vss tin attp attn enb_norm                      hb_atten
xhold   vdd vss ap an                                       hb_inhold

* taps onto the test bus, each in phase with the input
xtap0   vdd vss ap an busp busn en_tap0 enb_tap0            hb_tap
xtap1   vdd vss s1p s1n busp busn en_tap1 enb_tap1          hb_tap
xtap2   vdd vss s2n s2p busp busn en_tap2 enb_tap2          hb_tap
xtap3   vdd vss outp outn busp busn en_tap3 enb_tap3        hb_tap

* test control and level shifting
xpull   trst_n vss                                          hb_pulldown
xsupok  vdd vddd vss vddd_ok                                hb_supplyok
xctl    vddd vss in_norm in_test tclk tmode trst_n
+       tap_en0 tap_en1 tap_en2 tap_en3 tsel0 tsel1         hb_testctrl
xlsn    vdd vddd vss in_norm en_norm enb_norm vddd_ok       hb_levelshift_on
xlst    vdd vddd vss in_test en_test enb_test vddd_ok       hb_levelshift
xls0    vdd vddd vss tap_en0 en_tap0 enb_tap0 vddd_ok       hb_levelshift
xls1    vdd vddd vss tap_en1 en_tap1 enb_tap1 vddd_ok       hb_levelshift
xls2    vdd vddd vss tap_en2 en_tap2 enb_tap2 vddd_ok       hb_levelshift
xls3    vdd vddd vss tap_en3 en_tap3 enb_tap3 vddd_ok       hb_levelshift

.ends hogback
