v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=enable}
C {opin.sym} -400 -380 0 0 {name=p2 lab=enable_late}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum: drives only the resistor, gate biased asleep} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=nb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {minimum, light load} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R1 w=0.5e-6 l=42.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 1000 30 0 1 {name=l10 lab=r1}
T {rhigh 0.5u wide, about 125 kOhm each, 8 in series with CD set the delay} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R2 w=0.5e-6 l=42.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l11 lab=r1}
C {lab_pin.sym} 1500 30 0 1 {name=l12 lab=r2}
C {sg13g2_pr/rhigh.sym} 0 250 0 0 {name=R3 w=0.5e-6 l=42.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 1 {name=l13 lab=r2}
C {lab_pin.sym} 0 280 0 1 {name=l14 lab=r3}
C {sg13g2_pr/rhigh.sym} 500 250 0 0 {name=R4 w=0.5e-6 l=42.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 220 0 1 {name=l15 lab=r3}
C {lab_pin.sym} 500 280 0 1 {name=l16 lab=r4}
C {sg13g2_pr/rhigh.sym} 1000 250 0 0 {name=R5 w=0.5e-6 l=42.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 220 0 1 {name=l17 lab=r4}
C {lab_pin.sym} 1000 280 0 1 {name=l18 lab=r5}
C {sg13g2_pr/rhigh.sym} 1500 250 0 0 {name=R6 w=0.5e-6 l=42.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 1 {name=l19 lab=r5}
C {lab_pin.sym} 1500 280 0 1 {name=l20 lab=r6}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R7 w=0.5e-6 l=42.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l21 lab=r6}
C {lab_pin.sym} 0 530 0 1 {name=l22 lab=r7}
C {sg13g2_pr/rhigh.sym} 500 500 0 0 {name=R8 w=0.5e-6 l=42.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 470 0 1 {name=l23 lab=r7}
C {lab_pin.sym} 500 530 0 1 {name=l24 lab=rc}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=CD model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l25 lab=rc}
C {lab_pin.sym} 1000 530 0 1 {name=l26 lab=VSS}
T {20u square, about 0.60 pF: with the resistors it sets the delay} 1060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 470 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l28 lab=rc}
C {lab_pin.sym} 1520 530 0 1 {name=l29 lab=sp}
C {lab_pin.sym} 1520 500 0 1 {name=l30 lab=VDD}
T {Schmitt trigger on the slow RC ramp, minimum length, clean edge} 1560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 720 0 1 {name=l31 lab=sp}
C {lab_pin.sym} -20 750 0 0 {name=l32 lab=rc}
C {lab_pin.sym} 20 780 0 1 {name=l33 lab=y}
C {lab_pin.sym} 20 750 0 1 {name=l34 lab=VDD}
T {0.3u: in series, sized with its stack} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=MNS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 720 0 1 {name=l35 lab=y}
C {lab_pin.sym} 480 750 0 0 {name=l36 lab=rc}
C {lab_pin.sym} 520 780 0 1 {name=l37 lab=sn}
C {lab_pin.sym} 520 750 0 1 {name=l38 lab=VSS}
T {minimum, light load} 560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=MNS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 720 0 1 {name=l39 lab=sn}
C {lab_pin.sym} 980 750 0 0 {name=l40 lab=rc}
C {lab_pin.sym} 1020 780 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 750 0 1 {name=l42 lab=VSS}
T {minimum, light load} 1060 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=MPH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 720 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1480 750 0 0 {name=l44 lab=y}
C {lab_pin.sym} 1520 780 0 1 {name=l45 lab=sp}
C {lab_pin.sym} 1520 750 0 1 {name=l46 lab=VDD}
T {hysteresis} 1560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 970 0 1 {name=l47 lab=sn}
C {lab_pin.sym} -20 1000 0 0 {name=l48 lab=y}
C {lab_pin.sym} 20 1030 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l50 lab=VSS}
T {hysteresis} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MPB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 970 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l52 lab=y}
C {lab_pin.sym} 520 1030 0 1 {name=l53 lab=yb}
C {lab_pin.sym} 520 1000 0 1 {name=l54 lab=VDD}
T {minimum, light load} 560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MNB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 970 0 1 {name=l55 lab=yb}
C {lab_pin.sym} 980 1000 0 0 {name=l56 lab=y}
C {lab_pin.sym} 1020 1030 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1020 1000 0 1 {name=l58 lab=VSS}
T {minimum, light load} 1060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1520 970 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1480 1000 0 0 {name=l60 lab=yb}
C {lab_pin.sym} 1520 1030 0 1 {name=l61 lab=enable_late}
C {lab_pin.sym} 1520 1000 0 1 {name=l62 lab=VDD}
T {0.6u: enable_late runs to 22 drivers} 1560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1220 0 1 {name=l63 lab=enable_late}
C {lab_pin.sym} -20 1250 0 0 {name=l64 lab=yb}
C {lab_pin.sym} 20 1280 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l66 lab=VSS}
T {0.3u: in series, sized with its stack} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1250 0 0 {name=CWNB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1220 0 1 {name=l67 lab=nb}
C {lab_pin.sym} 500 1280 0 1 {name=l68 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 560 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1250 0 0 {name=CWY model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 1220 0 1 {name=l69 lab=y}
C {lab_pin.sym} 1000 1280 0 1 {name=l70 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 1060 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1250 0 0 {name=CWYB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1220 0 1 {name=l71 lab=yb}
C {lab_pin.sym} 1500 1280 0 1 {name=l72 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 1560 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CWSP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l73 lab=sp}
C {lab_pin.sym} 0 1530 0 1 {name=l74 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1500 0 0 {name=CWSN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l75 lab=sn}
C {lab_pin.sym} 500 1530 0 1 {name=l76 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=CWOUT model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 1 {name=l77 lab=enable_late}
C {lab_pin.sym} 1000 1530 0 1 {name=l78 lab=VSS}
T {enable_late route along both driver rows} 1060 1540 0 0 0.2 0.2 {}
