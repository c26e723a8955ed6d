v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=TK}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=TKB}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=enable}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=PL9}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=PL8}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=PL7}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=PL6}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=PL5}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=PL4}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=PL3}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=PL2}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=PL1}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=PL0}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=PLD}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS9 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PL9}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {512 units; width follows the plate} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MS8 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=PL8}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {256 units; width follows the plate} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MS7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=G}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=PL7}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {128 units; width follows the plate} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=G}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=PL6}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {64 units; width follows the plate} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MS5 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=G}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=PL5}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=VSS}
T {32 units; width follows the plate} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MS4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=G}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=PL4}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=VSS}
T {16 units; minimum width} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MS3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=G}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=PL3}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=VSS}
T {8 units; minimum width} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 220 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 480 250 0 0 {name=l30 lab=G}
C {lab_pin.sym} 520 280 0 1 {name=l31 lab=PL2}
C {lab_pin.sym} 520 250 0 1 {name=l32 lab=VSS}
T {4 units; minimum width} 440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 220 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 980 250 0 0 {name=l34 lab=G}
C {lab_pin.sym} 1020 280 0 1 {name=l35 lab=PL1}
C {lab_pin.sym} 1020 250 0 1 {name=l36 lab=VSS}
T {2 units; minimum width} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MS0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 220 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 1480 250 0 0 {name=l38 lab=G}
C {lab_pin.sym} 1520 280 0 1 {name=l39 lab=PL0}
C {lab_pin.sym} 1520 250 0 1 {name=l40 lab=VSS}
T {1 unit; minimum width} 1440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MSD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 220 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 1980 250 0 0 {name=l42 lab=G}
C {lab_pin.sym} 2020 280 0 1 {name=l43 lab=PLD}
C {lab_pin.sym} 2020 250 0 1 {name=l44 lab=VSS}
T {dummy unit; minimum width} 1940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 250 0 0 {name=CB model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 220 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 2500 280 0 0 {name=l46 lab=bottom}
T {boost capacitor, about 150 fF; MIM top plate on Y} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CG model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l47 lab=G}
C {lab_pin.sym} 0 530 0 0 {name=l48 lab=VSS}
T {wire load of G across the 11 fingers} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 500 0 0 {name=CY model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l49 lab=Y}
C {lab_pin.sym} 500 530 0 0 {name=l50 lab=VSS}
T {wire load of Y} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 530 0 1 {name=l51 lab=Y}
C {lab_pin.sym} 980 500 0 0 {name=l52 lab=G}
C {lab_pin.sym} 1020 470 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1020 500 0 1 {name=l54 lab=Y}
T {recharges Cb in hold and holds Y at VDD in sleep; n-well on Y} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 530 0 1 {name=l55 lab=G}
C {lab_pin.sym} 1480 500 0 0 {name=l56 lab=m6_gate}
C {lab_pin.sym} 1520 470 0 1 {name=l57 lab=Y}
C {lab_pin.sym} 1520 500 0 1 {name=l58 lab=Y}
T {connects Y to G in track} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=M6U l=0.8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 530 0 1 {name=l59 lab=m6_gate}
C {lab_pin.sym} 1980 500 0 0 {name=l60 lab=G}
C {lab_pin.sym} 2020 470 0 1 {name=l61 lab=Y}
C {lab_pin.sym} 2020 500 0 1 {name=l62 lab=Y}
T {turns M6 off once G is low; long so M5 wins at track start} 1940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 500 0 0 {name=M5 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2520 470 0 1 {name=l63 lab=m6_gate}
C {lab_pin.sym} 2480 500 0 0 {name=l64 lab=TK}
C {lab_pin.sym} 2520 530 0 1 {name=l65 lab=bottom}
C {lab_pin.sym} 2520 500 0 1 {name=l66 lab=VSS}
T {starts track; weak so G rises in about 1 ns while M9K holds the bottom plate} 2440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=CM6 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l67 lab=m6_gate}
C {lab_pin.sym} 0 780 0 0 {name=l68 lab=Y}
T {about 10 fF from the M6 gate to Y: M5 takes about 1 ns to turn M6 on, and the gate follows Y at track end} -60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 520 720 0 1 {name=l69 lab=m6_gate}
C {lab_pin.sym} 480 750 0 0 {name=l70 lab=G}
C {lab_pin.sym} 520 780 0 1 {name=l71 lab=bottom}
C {lab_pin.sym} 520 750 0 1 {name=l72 lab=VSS}
T {keeps the M6 gate on the bottom plate while G is high} 440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 720 0 1 {name=l73 lab=VIN}
C {lab_pin.sym} 980 750 0 0 {name=l74 lab=G}
C {lab_pin.sym} 1020 780 0 1 {name=l75 lab=bottom}
C {lab_pin.sym} 1020 750 0 1 {name=l76 lab=VSS}
T {puts VIN on the bottom plate; small so M9 wins at track end} 940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 720 0 1 {name=l77 lab=bottom}
C {lab_pin.sym} 1480 750 0 0 {name=l78 lab=TKB}
C {lab_pin.sym} 1520 780 0 1 {name=l79 lab=pulldown_mid}
C {lab_pin.sym} 1520 750 0 1 {name=l80 lab=VSS}
T {hold pull-down of the bottom plate} 1440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=M9K l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 720 0 1 {name=l81 lab=bottom}
C {lab_pin.sym} 1980 750 0 0 {name=l82 lab=hold_early}
C {lab_pin.sym} 2020 780 0 1 {name=l83 lab=pulldown_mid}
C {lab_pin.sym} 2020 750 0 1 {name=l84 lab=VSS}
T {keeps the bottom plate low for about 1 ns after track rises, while G charges} 1940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 750 0 0 {name=M9E l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2520 720 0 1 {name=l85 lab=pulldown_mid}
C {lab_pin.sym} 2480 750 0 0 {name=l86 lab=enable_late}
C {lab_pin.sym} 2520 780 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2520 750 0 1 {name=l88 lab=VSS}
T {gates the hold pull-down off in sleep} 2440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M4C l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 970 0 1 {name=l89 lab=G}
C {lab_pin.sym} -20 1000 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l91 lab=cascode}
C {lab_pin.sym} 20 1000 0 1 {name=l92 lab=VSS}
T {cascode of the G pull-down, gate on VDD} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 970 0 1 {name=l93 lab=cascode}
C {lab_pin.sym} 480 1000 0 0 {name=l94 lab=hold_late}
C {lab_pin.sym} 520 1030 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 520 1000 0 1 {name=l96 lab=VSS}
T {G pull-down, turned on late at track end} 440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M4H l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 1030 0 1 {name=l97 lab=cascode}
C {lab_pin.sym} 980 1000 0 0 {name=l98 lab=hold_late}
C {lab_pin.sym} 1020 970 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1020 1000 0 1 {name=l100 lab=VDD}
T {holds the cascode node at VDD in track; shares its gate with M4 so the node never floats} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MKP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 1030 0 1 {name=l101 lab=hold_early}
C {lab_pin.sym} 1480 1000 0 0 {name=l102 lab=TK}
C {lab_pin.sym} 1520 970 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1520 1000 0 1 {name=l104 lab=VDD}
T {M9K on at once when track falls} 1440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 970 0 1 {name=l105 lab=hold_early}
C {lab_pin.sym} 1980 1000 0 0 {name=l106 lab=TK}
C {lab_pin.sym} 2020 1030 0 1 {name=l107 lab=early_mid}
C {lab_pin.sym} 2020 1000 0 1 {name=l108 lab=VSS}
T {M9K released late when track rises} 1940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MKR l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2520 970 0 1 {name=l109 lab=early_mid}
C {lab_pin.sym} 2480 1000 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 2520 1030 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2520 1000 0 1 {name=l112 lab=VSS}
T {long, static gate: sets the M9K release without injecting channel charge} 2440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=CHE model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l113 lab=hold_early}
C {lab_pin.sym} 0 1280 0 0 {name=l114 lab=VSS}
T {about 14 fF, holds M9K on for about 2 ns after track rises and absorbs the TK kick} -60 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1250 0 0 {name=MHR l=2.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 1280 0 1 {name=l115 lab=late_mid}
C {lab_pin.sym} 480 1250 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 520 1220 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 520 1250 0 1 {name=l118 lab=VDD}
T {long, static gate: delays M4 until the bottom plate is low} 440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1250 0 0 {name=MHP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 1280 0 1 {name=l119 lab=hold_late}
C {lab_pin.sym} 980 1250 0 0 {name=l120 lab=TK}
C {lab_pin.sym} 1020 1220 0 1 {name=l121 lab=late_mid}
C {lab_pin.sym} 1020 1250 0 1 {name=l122 lab=VDD}
T {hold_late rises late} 940 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=MHN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 1220 0 1 {name=l123 lab=hold_late}
C {lab_pin.sym} 1480 1250 0 0 {name=l124 lab=TK}
C {lab_pin.sym} 1520 1280 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1520 1250 0 1 {name=l126 lab=VSS}
T {M4 off at once when track rises} 1440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1250 0 0 {name=CHL model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1220 0 0 {name=l127 lab=hold_late}
C {lab_pin.sym} 2000 1280 0 0 {name=l128 lab=VSS}
T {about 6 fF, part of the M4 delay, absorbs the TK kick} 1940 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1250 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2520 1280 0 1 {name=l129 lab=enable_b}
C {lab_pin.sym} 2480 1250 0 0 {name=l130 lab=enable}
C {lab_pin.sym} 2520 1220 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 2520 1250 0 1 {name=l132 lab=VDD}
T {enable inverter} 2440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1470 0 1 {name=l133 lab=enable_b}
C {lab_pin.sym} -20 1500 0 0 {name=l134 lab=enable}
C {lab_pin.sym} 20 1530 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l136 lab=VSS}
T {enable inverter} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=MLR l=4.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 1530 0 1 {name=l137 lab=late_enable_mid}
C {lab_pin.sym} 480 1500 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 520 1470 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 520 1500 0 1 {name=l140 lab=VDD}
T {long, static gate: slow M9E turn-on so M3 refills Y at wake} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MLP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 1530 0 1 {name=l141 lab=enable_late}
C {lab_pin.sym} 980 1500 0 0 {name=l142 lab=enable_b}
C {lab_pin.sym} 1020 1470 0 1 {name=l143 lab=late_enable_mid}
C {lab_pin.sym} 1020 1500 0 1 {name=l144 lab=VDD}
T {enable_late rises late} 940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MLN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 1470 0 1 {name=l145 lab=enable_late}
C {lab_pin.sym} 1480 1500 0 0 {name=l146 lab=enable_b}
C {lab_pin.sym} 1520 1530 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l148 lab=VSS}
T {M9E off at once when enable falls} 1440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MDG l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 1530 0 1 {name=l149 lab=pullup_mid}
C {lab_pin.sym} 1980 1500 0 0 {name=l150 lab=G}
C {lab_pin.sym} 2020 1470 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 2020 1500 0 1 {name=l152 lab=VDD}
T {discharge pull-up acts only with G low} 1940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 1500 0 0 {name=CPU model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 1470 0 0 {name=l153 lab=pullup_mid}
C {lab_pin.sym} 2500 1530 0 0 {name=l154 lab=VDD}
T {about 14 fF, absorbs the channel charge of MDG when G rises, so the floating node stays near VDD} 2440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=MDE l=4.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1780 0 1 {name=l155 lab=bottom}
C {lab_pin.sym} -20 1750 0 0 {name=l156 lab=enable_late}
C {lab_pin.sym} 20 1720 0 1 {name=l157 lab=pullup_mid}
C {lab_pin.sym} 20 1750 0 1 {name=l158 lab=VDD}
T {weak discharge pull-up of the bottom plate in sleep, far weaker than M3} -60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2000 0 0 {name=CEB model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1970 0 0 {name=l159 lab=enable_b}
C {lab_pin.sym} 500 2030 0 0 {name=l160 lab=VSS}
T {about 6 fF: the 100 ps enable edge must not kick enable_b past a rail through the inverter's gate-drain capacitance} 440 2050 0 0 0.2 0.2 {}
