v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=D}
C {opin.sym} -400 -380 0 0 {name=p2 lab=DB}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=dac_enable}
C {opin.sym} -400 -320 0 0 {name=p5 lab=PLATE}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VREF}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPO l=0.13u w='max(2u*scale,0.15u)' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as='0.34u*max(2u*scale,0.15u)' ad='0.34u*max(2u*scale,0.15u)' ps='2*(max(2u*scale,0.15u)+0.34u)' pd='2*(max(2u*scale,0.15u)+0.34u)'}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PLATE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {2u at scale 1 (MSB). The output devices scale with the plate, so every plate moves with the same time constant. Source at VREF, n-well at VDD} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNE l=0.13u w='max(2u*scale,0.3u)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as='0.34u*max(2u*scale,0.3u)' ad='0.34u*max(2u*scale,0.3u)' ps='2*(max(2u*scale,0.3u)+0.34u)' pd='2*(max(2u*scale,0.3u)+0.34u)'}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=PLATE}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=r}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {2u, at least 0.3u: cascode with its gate at VDD, in series with the hold device. Wider tunnels more gate current into a released low plate (4u: 100 pA at tt). A released plate kicked above VDD at the start of track then sees VDD across no device, since r stops near VDD - Vth} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNO l='0.13u*min(max(0.5/scale,1),8)' w='max(0.3u*scale,0.15u)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as='0.34u*max(0.3u*scale,0.15u)' ad='0.34u*max(0.3u*scale,0.15u)' ps='2*(max(0.3u*scale,0.15u)+0.34u)' pd='2*(max(0.3u*scale,0.15u)+0.34u)'}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=r}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {0.3u: switches the plate down when enabled with D low. Kept weak, so X moves slowly enough for the held plates to follow it. Below scale 1/2 the width stops at 0.15u and the length grows instead (to 1.04u at most), so every plate falls at about the same rate: the small plates made X fall fastest when several bits switch together} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 520 220 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 480 250 0 0 {name=l22 lab=D}
C {lab_pin.sym} 520 280 0 1 {name=l23 lab=DB}
C {lab_pin.sym} 520 250 0 1 {name=l24 lab=VDD}
T {0.6u: DB drives 10 fF of wire, the N-side driver and MNO. Kept small so the D edge kicks DB little} 560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 220 0 1 {name=l25 lab=DB}
C {lab_pin.sym} 980 250 0 0 {name=l26 lab=D}
C {lab_pin.sym} 1020 280 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l28 lab=VSS}
T {0.3u: DB pull-down} 1060 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 470 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l46 lab=dac_enable}
C {lab_pin.sym} 1520 530 0 1 {name=l47 lab=xb}
C {lab_pin.sym} 1520 500 0 1 {name=l48 lab=VDD}
T {0.15u: xb pull-up} 1560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 720 0 1 {name=l53 lab=xb}
C {lab_pin.sym} 480 750 0 0 {name=l54 lab=dac_enable}
C {lab_pin.sym} 520 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 750 0 1 {name=l56 lab=VSS}
T {0.3u: xb = not dac_enable} 560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=MP6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 720 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1480 750 0 0 {name=l62 lab=xb}
C {lab_pin.sym} 1520 780 0 1 {name=l63 lab=x}
C {lab_pin.sym} 1520 750 0 1 {name=l64 lab=VDD}
T {0.15u: x inverter, slow} 1560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 970 0 1 {name=l65 lab=x}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=xb}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=VSS}
T {0.15u: x inverter, slow} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MP7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 970 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l70 lab=D}
C {lab_pin.sym} 520 1030 0 1 {name=l71 lab=gp}
C {lab_pin.sym} 520 1000 0 1 {name=l72 lab=VDD}
T {0.15u: small against the MPO gate, so the D edge kicks gp little} 560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 970 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l74 lab=x}
C {lab_pin.sym} 1020 1030 0 1 {name=l75 lab=gp}
C {lab_pin.sym} 1020 1000 0 1 {name=l76 lab=VDD}
T {0.3u: turns MPO off on release} 1060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 970 0 1 {name=l77 lab=gp}
C {lab_pin.sym} 1480 1000 0 0 {name=l78 lab=D}
C {lab_pin.sym} 1520 1030 0 1 {name=l79 lab=s1}
C {lab_pin.sym} 1520 1000 0 1 {name=l80 lab=VSS}
T {0.15u: D from the pin on top} 1560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1220 0 1 {name=l81 lab=s1}
C {lab_pin.sym} -20 1250 0 0 {name=l82 lab=x}
C {lab_pin.sym} 20 1280 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l84 lab=VSS}
T {0.15u: slow x at the rail side, so s1 stays tied while D moves} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1250 0 0 {name=CXB model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 1 {name=l89 lab=xb}
C {lab_pin.sym} 1500 1280 0 1 {name=l90 lab=VSS}
T {about 8 fF: slows xb} 1560 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CX model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l91 lab=x}
C {lab_pin.sym} 0 1530 0 1 {name=l92 lab=VSS}
T {about 8 fF: slows x, so MN8 opens slowly} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1500 0 0 {name=CS1 model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l93 lab=s1}
C {lab_pin.sym} 500 1530 0 1 {name=l94 lab=VSS}
T {about 8 fF: s1 floats at VSS when MN8 opens with D low, this limits the kick. s1 does not move during conversion} 560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1500 0 0 {name=CWDB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 1 {name=l97 lab=DB}
C {lab_pin.sym} 1500 1530 0 1 {name=l98 lab=VSS}
T {DB wire across the P/N axis, about 100 um} 1560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1750 0 0 {name=CWGP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1720 0 1 {name=l99 lab=gp}
C {lab_pin.sym} 0 1780 0 1 {name=l100 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1750 0 0 {name=CWXB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1720 0 1 {name=l105 lab=xb}
C {lab_pin.sym} 1500 1780 0 1 {name=l106 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 1560 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=CWX model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l107 lab=x}
C {lab_pin.sym} 0 2030 0 1 {name=l108 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2000 0 0 {name=CWS1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1970 0 1 {name=l109 lab=s1}
C {lab_pin.sym} 500 2030 0 1 {name=l110 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=CWR model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 1 {name=l113 lab=r}
C {lab_pin.sym} 1500 2030 0 1 {name=l114 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 1560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 2470 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} -20 2500 0 0 {name=l201 lab=xbb}
C {lab_pin.sym} 20 2530 0 1 {name=l202 lab=nm}
C {lab_pin.sym} 20 2500 0 1 {name=l203 lab=VDD}
T {0.3u: xbb at the rail side of the NOR stack} 60 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2500 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 2470 0 1 {name=l204 lab=nm}
C {lab_pin.sym} 480 2500 0 0 {name=l205 lab=D}
C {lab_pin.sym} 520 2530 0 1 {name=l206 lab=ng}
C {lab_pin.sym} 520 2500 0 1 {name=l207 lab=VDD}
T {0.3u: D from the pin on the output side} 560 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2500 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 2470 0 1 {name=l208 lab=ng}
C {lab_pin.sym} 980 2500 0 0 {name=l209 lab=D}
C {lab_pin.sym} 1020 2530 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1020 2500 0 1 {name=l211 lab=VSS}
T {0.15u: ng = NOR(D, xbb), MNO on when enabled with D low. xbb comes after x, so MNO turns on a stage after MPO and the many D = 0 plates cannot pull X down while the D = 1 plates still float} 1060 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2500 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 2470 0 1 {name=l212 lab=ng}
C {lab_pin.sym} 1480 2500 0 0 {name=l213 lab=xbb}
C {lab_pin.sym} 1520 2530 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1520 2500 0 1 {name=l215 lab=VSS}
T {0.15u: turns MNO off on release} 1560 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2750 0 0 {name=CNM model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2720 0 1 {name=l216 lab=nm}
C {lab_pin.sym} 0 2780 0 1 {name=l217 lab=VSS}
T {about 8 fF: nm floats near VDD when MP9 opens with D high, this limits the kick} 60 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2750 0 0 {name=CWNG model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 2720 0 1 {name=l218 lab=ng}
C {lab_pin.sym} 500 2780 0 1 {name=l219 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 560 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2750 0 0 {name=CWNM model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 2720 0 1 {name=l220 lab=nm}
C {lab_pin.sym} 1000 2780 0 1 {name=l221 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 1060 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2750 0 0 {name=MP11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 2720 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 1480 2750 0 0 {name=l223 lab=x}
C {lab_pin.sym} 1520 2780 0 1 {name=l224 lab=xbb}
C {lab_pin.sym} 1520 2750 0 1 {name=l225 lab=VDD}
T {0.15u: xbb inverter} 1560 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 2970 0 1 {name=l226 lab=xbb}
C {lab_pin.sym} -20 3000 0 0 {name=l227 lab=x}
C {lab_pin.sym} 20 3030 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l229 lab=VSS}
T {0.15u: xbb inverter} 60 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3000 0 0 {name=CWXBB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 2970 0 1 {name=l230 lab=xbb}
C {lab_pin.sym} 500 3030 0 1 {name=l231 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 560 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3250 0 0 {name=MNH l=0.13u w='max(1.2u*scale,0.3u)' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as='0.34u*max(1.2u*scale,0.3u)' ad='0.34u*max(1.2u*scale,0.3u)' ps='2*(max(1.2u*scale,0.3u)+0.34u)' pd='2*(max(1.2u*scale,0.3u)+0.34u)'}
C {lab_pin.sym} 20 3220 0 1 {name=l232 lab=r}
C {lab_pin.sym} -20 3250 0 0 {name=l233 lab=h}
C {lab_pin.sym} 20 3280 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 20 3250 0 1 {name=l235 lab=VSS}
T {1.2u, at least 0.3u: holds the low plate once it has switched, about three times stiffer than the switching path. MNO and MNH together are no wider than the old pull-down, so a released plate leaks no more. The kick of a held plate scales with its hold time constant over the time X takes to move} 60 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3250 0 0 {name=MPHB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 3220 0 1 {name=l236 lab=VDD}
C {lab_pin.sym} 480 3250 0 0 {name=l237 lab=ng}
C {lab_pin.sym} 520 3280 0 1 {name=l238 lab=hb}
C {lab_pin.sym} 520 3250 0 1 {name=l239 lab=VDD}
T {0.3u: raises hb at once when ng falls, so the hold lets go as the switching device turns off} 560 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3250 0 0 {name=MNHB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 3220 0 1 {name=l240 lab=rd}
C {lab_pin.sym} 980 3250 0 0 {name=l241 lab=ng}
C {lab_pin.sym} 1020 3280 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 1020 3250 0 1 {name=l243 lab=VSS}
T {0.15u: lowers hb through RH} 1060 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 3250 0 0 {name=RH w=0.5e-6 l=100e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3220 0 1 {name=l244 lab=hb}
C {lab_pin.sym} 1500 3280 0 1 {name=l245 lab=rd}
T {rhigh 0.5u wide, about 270 kOhm. With CHB the hold turns on 12 to 36 ns after ng rises, after the switching plate has moved. It sits on the hb side of MNHB, since its own capacitance at the device side took the charge of hb at once} 1560 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3500 0 0 {name=CHB model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3470 0 1 {name=l246 lab=hb}
C {lab_pin.sym} 0 3530 0 1 {name=l247 lab=VSS}
T {about 75 fF: sets the hold delay with RH. A capacitor costs less area than more resistor} 60 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3500 0 0 {name=MPH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 3470 0 1 {name=l248 lab=VDD}
C {lab_pin.sym} 480 3500 0 0 {name=l249 lab=hb}
C {lab_pin.sym} 520 3530 0 1 {name=l250 lab=h}
C {lab_pin.sym} 520 3500 0 1 {name=l251 lab=VDD}
T {0.3u: h inverter} 560 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3500 0 0 {name=MNH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 3470 0 1 {name=l252 lab=h}
C {lab_pin.sym} 980 3500 0 0 {name=l253 lab=hb}
C {lab_pin.sym} 1020 3530 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 1020 3500 0 1 {name=l255 lab=VSS}
T {0.3u: h inverter, turns the hold off a stage after ng falls} 1060 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 3500 0 0 {name=CWH model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 3470 0 1 {name=l256 lab=h}
C {lab_pin.sym} 1500 3530 0 1 {name=l257 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 1560 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3750 0 0 {name=CWRD model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 3720 0 1 {name=l258 lab=rd}
C {lab_pin.sym} 0 3780 0 1 {name=l259 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 60 3790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 3750 0 0 {name=CNG model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 3720 0 1 {name=l260 lab=ng}
C {lab_pin.sym} 500 3780 0 1 {name=l261 lab=VSS}
T {about 3.5 fF: with the switching device weak, ng is light, and the D edge kicked it 45 mV over VDD through MN9 and MP10 at slow} 560 3790 0 0 0.2 0.2 {}
