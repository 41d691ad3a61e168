* ----------------------------------------------------------------------------
*  lf.spice    loop filter, control ladder and clamp buffer
* ----------------------------------------------------------------------------

.subckt lf cp vctrl cal_lo cal_mid cal_hi vlo vmid vhi vicp ib vq vdd vss

* ----------------------------------------------------------------------------
*  Filter
* ----------------------------------------------------------------------------

* R1 11 kOhm at w=2, the width of the pump's reference resistor
xr1    cp    c1    vss  sky130_fd_pr__res_high_po w=2 l=66.6
* C1 60 pF in 33 units
xc1    c1    vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
* C2 is 0.5 pF of MIM, because the pump and the output gates add 0.1 pF
xc2    cp    vss   sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* R3 2 kOhm, C3 0.2 pF beside the varactors' own load
xr3    cp    vctrl vss  sky130_fd_pr__res_high_po w=2 l=11.1
xc3    vctrl vss   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* wire estimates
cw_cp  cp    vss   10f
cw_c1  c1    vss   10f
cw_vc  vctrl vss   5f

* ----------------------------------------------------------------------------
*  Ladder on vq, 105 like segments
* ----------------------------------------------------------------------------

* The window is fixed at its 1.71 V values. With vq at 1.60 V a segment is
* 15.24 mV, so vicp 13, vlo 28, vmid 53 and vhi 78 segments above vss give
* 0.198, 0.427, 0.808 and 1.189 V, 15 uA in all.
xl1    l1    vss   vss  sky130_fd_pr__res_high_po w=1 l=2            $ 1.03 kOhm
xl2    l2    l1    vss  sky130_fd_pr__res_high_po w=1 l=2
xl3    l3    l2    vss  sky130_fd_pr__res_high_po w=1 l=2
xl4    l4    l3    vss  sky130_fd_pr__res_high_po w=1 l=2
xl5    l5    l4    vss  sky130_fd_pr__res_high_po w=1 l=2
xl6    l6    l5    vss  sky130_fd_pr__res_high_po w=1 l=2
xl7    l7    l6    vss  sky130_fd_pr__res_high_po w=1 l=2
xl8    l8    l7    vss  sky130_fd_pr__res_high_po w=1 l=2
xl9    l9    l8    vss  sky130_fd_pr__res_high_po w=1 l=2
xl10   l10   l9    vss  sky130_fd_pr__res_high_po w=1 l=2
xl11   l11   l10   vss  sky130_fd_pr__res_high_po w=1 l=2
xl12   l12   l11   vss  sky130_fd_pr__res_high_po w=1 l=2
xl13   vicp  l12   vss  sky130_fd_pr__res_high_po w=1 l=2
xl14   l14   vicp  vss  sky130_fd_pr__res_high_po w=1 l=2
xl15   l15   l14   vss  sky130_fd_pr__res_high_po w=1 l=2
xl16   l16   l15   vss  sky130_fd_pr__res_high_po w=1 l=2
xl17   l17   l16   vss  sky130_fd_pr__res_high_po w=1 l=2
xl18   l18   l17   vss  sky130_fd_pr__res_high_po w=1 l=2
xl19   l19   l18   vss  sky130_fd_pr__res_high_po w=1 l=2
xl20   l20   l19   vss  sky130_fd_pr__res_high_po w=1 l=2
xl21   l21   l20   vss  sky130_fd_pr__res_high_po w=1 l=2
xl22   l22   l21   vss  sky130_fd_pr__res_high_po w=1 l=2
xl23   l23   l22   vss  sky130_fd_pr__res_high_po w=1 l=2
xl24   l24   l23   vss  sky130_fd_pr__res_high_po w=1 l=2
xl25   l25   l24   vss  sky130_fd_pr__res_high_po w=1 l=2
xl26   l26   l25   vss  sky130_fd_pr__res_high_po w=1 l=2
xl27   l27   l26   vss  sky130_fd_pr__res_high_po w=1 l=2
xl28   vlo   l27   vss  sky130_fd_pr__res_high_po w=1 l=2
xl29   l29   vlo   vss  sky130_fd_pr__res_high_po w=1 l=2
xl30   l30   l29   vss  sky130_fd_pr__res_high_po w=1 l=2
xl31   l31   l30   vss  sky130_fd_pr__res_high_po w=1 l=2
xl32   l32   l31   vss  sky130_fd_pr__res_high_po w=1 l=2
xl33   l33   l32   vss  sky130_fd_pr__res_high_po w=1 l=2
xl34   l34   l33   vss  sky130_fd_pr__res_high_po w=1 l=2
xl35   l35   l34   vss  sky130_fd_pr__res_high_po w=1 l=2
xl36   l36   l35   vss  sky130_fd_pr__res_high_po w=1 l=2
xl37   l37   l36   vss  sky130_fd_pr__res_high_po w=1 l=2
xl38   l38   l37   vss  sky130_fd_pr__res_high_po w=1 l=2
xl39   l39   l38   vss  sky130_fd_pr__res_high_po w=1 l=2
xl40   l40   l39   vss  sky130_fd_pr__res_high_po w=1 l=2
xl41   l41   l40   vss  sky130_fd_pr__res_high_po w=1 l=2
xl42   l42   l41   vss  sky130_fd_pr__res_high_po w=1 l=2
xl43   l43   l42   vss  sky130_fd_pr__res_high_po w=1 l=2
xl44   l44   l43   vss  sky130_fd_pr__res_high_po w=1 l=2
xl45   l45   l44   vss  sky130_fd_pr__res_high_po w=1 l=2
xl46   l46   l45   vss  sky130_fd_pr__res_high_po w=1 l=2
xl47   l47   l46   vss  sky130_fd_pr__res_high_po w=1 l=2
xl48   l48   l47   vss  sky130_fd_pr__res_high_po w=1 l=2
xl49   l49   l48   vss  sky130_fd_pr__res_high_po w=1 l=2
xl50   l50   l49   vss  sky130_fd_pr__res_high_po w=1 l=2
xl51   l51   l50   vss  sky130_fd_pr__res_high_po w=1 l=2
xl52   l52   l51   vss  sky130_fd_pr__res_high_po w=1 l=2
xl53   lmid  l52   vss  sky130_fd_pr__res_high_po w=1 l=2
xl54   l54   lmid  vss  sky130_fd_pr__res_high_po w=1 l=2
xl55   l55   l54   vss  sky130_fd_pr__res_high_po w=1 l=2
xl56   l56   l55   vss  sky130_fd_pr__res_high_po w=1 l=2
xl57   l57   l56   vss  sky130_fd_pr__res_high_po w=1 l=2
xl58   l58   l57   vss  sky130_fd_pr__res_high_po w=1 l=2
xl59   l59   l58   vss  sky130_fd_pr__res_high_po w=1 l=2
xl60   l60   l59   vss  sky130_fd_pr__res_high_po w=1 l=2
xl61   l61   l60   vss  sky130_fd_pr__res_high_po w=1 l=2
xl62   l62   l61   vss  sky130_fd_pr__res_high_po w=1 l=2
xl63   l63   l62   vss  sky130_fd_pr__res_high_po w=1 l=2
xl64   l64   l63   vss  sky130_fd_pr__res_high_po w=1 l=2
xl65   l65   l64   vss  sky130_fd_pr__res_high_po w=1 l=2
xl66   l66   l65   vss  sky130_fd_pr__res_high_po w=1 l=2
xl67   l67   l66   vss  sky130_fd_pr__res_high_po w=1 l=2
xl68   l68   l67   vss  sky130_fd_pr__res_high_po w=1 l=2
xl69   l69   l68   vss  sky130_fd_pr__res_high_po w=1 l=2
xl70   l70   l69   vss  sky130_fd_pr__res_high_po w=1 l=2
xl71   l71   l70   vss  sky130_fd_pr__res_high_po w=1 l=2
xl72   l72   l71   vss  sky130_fd_pr__res_high_po w=1 l=2
xl73   l73   l72   vss  sky130_fd_pr__res_high_po w=1 l=2
xl74   l74   l73   vss  sky130_fd_pr__res_high_po w=1 l=2
xl75   l75   l74   vss  sky130_fd_pr__res_high_po w=1 l=2
xl76   l76   l75   vss  sky130_fd_pr__res_high_po w=1 l=2
xl77   l77   l76   vss  sky130_fd_pr__res_high_po w=1 l=2
xl78   vhi   l77   vss  sky130_fd_pr__res_high_po w=1 l=2
xl79   l79   vhi   vss  sky130_fd_pr__res_high_po w=1 l=2
xl80   l80   l79   vss  sky130_fd_pr__res_high_po w=1 l=2
xl81   l81   l80   vss  sky130_fd_pr__res_high_po w=1 l=2
xl82   l82   l81   vss  sky130_fd_pr__res_high_po w=1 l=2
xl83   l83   l82   vss  sky130_fd_pr__res_high_po w=1 l=2
xl84   l84   l83   vss  sky130_fd_pr__res_high_po w=1 l=2
xl85   l85   l84   vss  sky130_fd_pr__res_high_po w=1 l=2
xl86   l86   l85   vss  sky130_fd_pr__res_high_po w=1 l=2
xl87   l87   l86   vss  sky130_fd_pr__res_high_po w=1 l=2
xl88   l88   l87   vss  sky130_fd_pr__res_high_po w=1 l=2
xl89   l89   l88   vss  sky130_fd_pr__res_high_po w=1 l=2
xl90   l90   l89   vss  sky130_fd_pr__res_high_po w=1 l=2
xl91   l91   l90   vss  sky130_fd_pr__res_high_po w=1 l=2
xl92   l92   l91   vss  sky130_fd_pr__res_high_po w=1 l=2
xl93   l93   l92   vss  sky130_fd_pr__res_high_po w=1 l=2
xl94   l94   l93   vss  sky130_fd_pr__res_high_po w=1 l=2
xl95   l95   l94   vss  sky130_fd_pr__res_high_po w=1 l=2
xl96   l96   l95   vss  sky130_fd_pr__res_high_po w=1 l=2
xl97   l97   l96   vss  sky130_fd_pr__res_high_po w=1 l=2
xl98   l98   l97   vss  sky130_fd_pr__res_high_po w=1 l=2
xl99   l99   l98   vss  sky130_fd_pr__res_high_po w=1 l=2
xl100  l100  l99   vss  sky130_fd_pr__res_high_po w=1 l=2
xl101  l101  l100  vss  sky130_fd_pr__res_high_po w=1 l=2
xl102  l102  l101  vss  sky130_fd_pr__res_high_po w=1 l=2
xl103  l103  l102  vss  sky130_fd_pr__res_high_po w=1 l=2
xl104  l104  l103  vss  sky130_fd_pr__res_high_po w=1 l=2
xl105  vq    l104  vss  sky130_fd_pr__res_high_po w=1 l=2

* vmid parks the VCO's idle varactors, so it is filtered hard
xrmf   lmid  vmid  vss  sky130_fd_pr__res_xhigh_po w=1 l=50
xcmf   vmid  vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* quiet vicp for the pump's reference
xcicp  vicp  vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ----------------------------------------------------------------------------
*  Clamp select
* ----------------------------------------------------------------------------

* any cal pin high powers the buffer and closes both output gates
* NOR3, pfets widened for the stack
xpa1   a1    cal_lo vdd   vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
xpa2   a2    cal_mid a1    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
xpa3   anyb  cal_hi a2    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
xna1   anyb  cal_lo vss   vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+      ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xna2   anyb  cal_mid vss   vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+      ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xna3   anyb  cal_hi vss   vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+      ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpany  any   anyb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnany  any   anyb  vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* vmid feeds the buffer unless cal_lo or cal_hi is high
xpm1   m1    cal_lo vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm2   selm  cal_hi m1    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnm1   selm  cal_lo vss   vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+      ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xnm2   selm  cal_hi vss   vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+      ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xpselm selmb selm  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+      ad=0.377 as=0.377 pd=3.18 ps=3.18
xnselm selmb selm  vss   vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+      ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xplob  lob   cal_lo vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+      ad=0.377 as=0.377 pd=3.18 ps=3.18
xnlob  lob   cal_lo vss   vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+      ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xphib  hib   cal_hi vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+      ad=0.377 as=0.377 pd=3.18 ps=3.18
xnhib  hib   cal_hi vss   vss  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+      ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* input select gates, small, as they carry no current
xnglo  vlo   cal_lo bin   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xpglo  vlo   lob   bin   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xngmid vmid  selm  bin   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgmid vmid  selmb bin   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xnghi  vhi   cal_hi bin   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xpghi  vhi   hib   bin   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
*  Clamp buffer
* ----------------------------------------------------------------------------

* Current-mirror amplifier with a 40 uA tail and twentyfold output
* mirrors, about 0.43 mA while a cal pin is high and none otherwise. The
* 60 pF of C1 is the compensation, so no Miller capacitor is used.
xbt    bt    ib    bts   vss  sky130_fd_pr__nfet_01v8 w=2 l=1 m=8
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xbts   bts   any   vss   vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
* Native followers shift both inputs down by up to 0.3 V, so that the
* pair keeps drain headroom under its pfet loads at V_hi. The followers'
* 10 uA sinks share the tail's switch.
xfa    vdd   bin   fa    vss  sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb    vdd   bout  fb    vss  sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsa   fa    ib    bts   vss  sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsb   fb    ib    bts   vss  sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide native pair near weak inversion for gm, because the input spans
* 0.25 to 0.7 VDD
xba    ba    fa    bt    vss  sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9
+      ad=11.6 as=11.6 pd=80.58 ps=80.58
xbb    bb    fb    bt    vss  sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9
+      ad=11.6 as=11.6 pd=80.58 ps=80.58
* wide, short pfet loads for a low gate voltage, l=0.3 to limit the
* mirrors' drain-voltage error (about 15 mV of offset at the window ends)
xbla   ba    ba    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.3
+      ad=11.6 as=11.6 pd=80.58 ps=80.58
xblb   bb    bb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.3
+      ad=11.6 as=11.6 pd=80.58 ps=80.58
xbop   bout  ba    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.3 m=20
+      ad=11.6 as=11.6 pd=80.58 ps=80.58
xbm    bm    bb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.3
+      ad=11.6 as=11.6 pd=80.58 ps=80.58
* nfet output mirror, long for its drain-voltage error
xbmn   bm    bm    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xbon   bout  bm    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=20
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* off state
xoffa  ba    any   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffb  bb    any   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffm  bm    anyb  vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* output gates to the pump node and to the top of C1, wide enough for
* under 150 Ohm at V_hi
xngcp  bout  any   cp    vss  sky130_fd_pr__nfet_01v8 w=30 l=0.15
+      ad=8.7 as=8.7 pd=60.58 ps=60.58
xpgcp  bout  anyb  cp    vdd  sky130_fd_pr__pfet_01v8 w=60 l=0.15
+      ad=17.4 as=17.4 pd=120.58 ps=120.58
xngc1  bout  any   c1    vss  sky130_fd_pr__nfet_01v8 w=30 l=0.15
+      ad=8.7 as=8.7 pd=60.58 ps=60.58
xpgc1  bout  anyb  c1    vdd  sky130_fd_pr__pfet_01v8 w=60 l=0.15
+      ad=17.4 as=17.4 pd=120.58 ps=120.58

cw_bout bout vss 5f

.ends lf
