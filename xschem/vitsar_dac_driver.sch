v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=D}
C {opin.sym} -400 -380 0 0 {name=p2 lab=DB}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=dac_enable}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=enable}
C {opin.sym} -400 -320 0 0 {name=p5 lab=PLATE}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VREF}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PLATE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {2.0u: MSB plate of about 2 pF settles to 0.2 mV well inside 250 ns at ss, -40 C. Source at VREF, n-well at VDD} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=PLATE}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {1.0u: settles like MPO, with the full VDD on its gate} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=DB}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDD}
T {1u: DB also drives the N-side driver and its wire} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=DB}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=D}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {0.5u: DB pull-down} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 220 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=dac_enable}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=deb}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=VDD}
T {0.3u: every input meets one inverter first, so its 100 ps edge never reaches a stack} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 220 0 1 {name=l21 lab=deb}
C {lab_pin.sym} 480 250 0 0 {name=l22 lab=dac_enable}
C {lab_pin.sym} 520 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 250 0 1 {name=l24 lab=VSS}
T {0.15u: deb inverter} 560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 220 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 980 250 0 0 {name=l26 lab=enable}
C {lab_pin.sym} 1020 280 0 1 {name=l27 lab=enb}
C {lab_pin.sym} 1020 250 0 1 {name=l28 lab=VDD}
T {0.3u: enb inverter} 1060 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 220 0 1 {name=l29 lab=enb}
C {lab_pin.sym} 1480 250 0 0 {name=l30 lab=enable}
C {lab_pin.sym} 1520 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l32 lab=VSS}
T {0.15u: enb inverter} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=DB}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=ds}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=VDD}
T {0.3u: restores D behind DB, so no stack sees a 100 ps input edge} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 470 0 1 {name=l37 lab=ds}
C {lab_pin.sym} 480 500 0 0 {name=l38 lab=DB}
C {lab_pin.sym} 520 530 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 500 0 1 {name=l40 lab=VSS}
T {0.15u: ds inverter} 560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l42 lab=deb}
C {lab_pin.sym} 1020 530 0 1 {name=l43 lab=des}
C {lab_pin.sym} 1020 500 0 1 {name=l44 lab=VDD}
T {des inverter} 1060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 470 0 1 {name=l45 lab=des}
C {lab_pin.sym} 1480 500 0 0 {name=l46 lab=deb}
C {lab_pin.sym} 1520 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l48 lab=VSS}
T {des inverter} 1560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 720 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 20 780 0 1 {name=l51 lab=ens}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=VDD}
T {ens inverter} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 720 0 1 {name=l53 lab=ens}
C {lab_pin.sym} 480 750 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 520 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 750 0 1 {name=l56 lab=VSS}
T {ens inverter} 560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 720 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 750 0 0 {name=l58 lab=ds}
C {lab_pin.sym} 1020 780 0 1 {name=l59 lab=dbs}
C {lab_pin.sym} 1020 750 0 1 {name=l60 lab=VDD}
T {dbs inverter} 1060 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 720 0 1 {name=l61 lab=dbs}
C {lab_pin.sym} 1480 750 0 0 {name=l62 lab=ds}
C {lab_pin.sym} 1520 780 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l64 lab=VSS}
T {dbs inverter} 1560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 970 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=ens}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=gp}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=VDD}
T {0.3u: gp pull-up, turns MPO off} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 970 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l70 lab=des}
C {lab_pin.sym} 520 1030 0 1 {name=l71 lab=gp}
C {lab_pin.sym} 520 1000 0 1 {name=l72 lab=VDD}
T {0.3u: gp pull-up} 560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 970 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l74 lab=ds}
C {lab_pin.sym} 1020 1030 0 1 {name=l75 lab=gp}
C {lab_pin.sym} 1020 1000 0 1 {name=l76 lab=VDD}
T {0.3u: gp pull-up} 1060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 970 0 1 {name=l77 lab=gp}
C {lab_pin.sym} 1480 1000 0 0 {name=l78 lab=ds}
C {lab_pin.sym} 1520 1030 0 1 {name=l79 lab=s1}
C {lab_pin.sym} 1520 1000 0 1 {name=l80 lab=VSS}
T {0.3u: stack turning MPO on} 1560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1220 0 1 {name=l81 lab=s1}
C {lab_pin.sym} -20 1250 0 0 {name=l82 lab=des}
C {lab_pin.sym} 20 1280 0 1 {name=l83 lab=s2}
C {lab_pin.sym} 20 1250 0 1 {name=l84 lab=VSS}
T {0.3u: stack} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1250 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 1220 0 1 {name=l85 lab=s2}
C {lab_pin.sym} 480 1250 0 0 {name=l86 lab=ens}
C {lab_pin.sym} 520 1280 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 520 1250 0 1 {name=l88 lab=VSS}
T {0.3u: stack} 560 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1250 0 0 {name=MK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 1220 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 980 1250 0 0 {name=l90 lab=des}
C {lab_pin.sym} 1020 1280 0 1 {name=l91 lab=s1}
C {lab_pin.sym} 1020 1250 0 1 {name=l92 lab=VDD}
T {0.15u: lifts s1 when MN9 opens, so the node never floats below VSS} 1060 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1250 0 0 {name=MK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 1220 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1480 1250 0 0 {name=l94 lab=ens}
C {lab_pin.sym} 1520 1280 0 1 {name=l95 lab=s2}
C {lab_pin.sym} 1520 1250 0 1 {name=l96 lab=VDD}
T {0.15u: lifts s2 when MN10 opens} 1560 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1470 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l98 lab=des}
C {lab_pin.sym} 20 1530 0 1 {name=l99 lab=t}
C {lab_pin.sym} 20 1500 0 1 {name=l100 lab=VDD}
T {0.3u: t pull-up} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=MP12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 1470 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 480 1500 0 0 {name=l102 lab=dbs}
C {lab_pin.sym} 520 1530 0 1 {name=l103 lab=t}
C {lab_pin.sym} 520 1500 0 1 {name=l104 lab=VDD}
T {0.3u: t pull-up} 560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 1470 0 1 {name=l105 lab=t}
C {lab_pin.sym} 980 1500 0 0 {name=l106 lab=dbs}
C {lab_pin.sym} 1020 1530 0 1 {name=l107 lab=s3}
C {lab_pin.sym} 1020 1500 0 1 {name=l108 lab=VSS}
T {0.3u: stack} 1060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 1470 0 1 {name=l109 lab=s3}
C {lab_pin.sym} 1480 1500 0 0 {name=l110 lab=des}
C {lab_pin.sym} 1520 1530 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l112 lab=VSS}
T {0.3u: stack} 1560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=MK3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1720 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -20 1750 0 0 {name=l114 lab=des}
C {lab_pin.sym} 20 1780 0 1 {name=l115 lab=s3}
C {lab_pin.sym} 20 1750 0 1 {name=l116 lab=VDD}
T {0.15u: lifts s3 when MN12 opens} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1750 0 0 {name=MP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 1720 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 480 1750 0 0 {name=l118 lab=ens}
C {lab_pin.sym} 520 1780 0 1 {name=l119 lab=gn}
C {lab_pin.sym} 520 1750 0 1 {name=l120 lab=VDD}
T {0.3u: enable low forces MNO on (sleep)} 560 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1750 0 0 {name=MP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 1720 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 980 1750 0 0 {name=l122 lab=t}
C {lab_pin.sym} 1020 1780 0 1 {name=l123 lab=gn}
C {lab_pin.sym} 1020 1750 0 1 {name=l124 lab=VDD}
T {0.3u: gn pull-up} 1060 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1750 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 1720 0 1 {name=l125 lab=gn}
C {lab_pin.sym} 1480 1750 0 0 {name=l126 lab=t}
C {lab_pin.sym} 1520 1780 0 1 {name=l127 lab=s4}
C {lab_pin.sym} 1520 1750 0 1 {name=l128 lab=VSS}
T {0.3u: stack turning MNO off} 1560 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1970 0 1 {name=l129 lab=s4}
C {lab_pin.sym} -20 2000 0 0 {name=l130 lab=ens}
C {lab_pin.sym} 20 2030 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l132 lab=VSS}
T {0.3u: stack} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2000 0 0 {name=MK4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 1970 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 480 2000 0 0 {name=l134 lab=ens}
C {lab_pin.sym} 520 2030 0 1 {name=l135 lab=s4}
C {lab_pin.sym} 520 2000 0 1 {name=l136 lab=VDD}
T {0.15u: lifts s4 when MN14 opens} 560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2000 0 0 {name=CWDB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 1 {name=l137 lab=DB}
C {lab_pin.sym} 1000 2030 0 1 {name=l138 lab=VSS}
T {DB wire across the P/N axis, about 100 um} 1060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2000 0 0 {name=CWDEB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 1 {name=l139 lab=deb}
C {lab_pin.sym} 1500 2030 0 1 {name=l140 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 1560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2250 0 0 {name=CWENB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2220 0 1 {name=l141 lab=enb}
C {lab_pin.sym} 0 2280 0 1 {name=l142 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 60 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2250 0 0 {name=CWDS model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 2220 0 1 {name=l143 lab=ds}
C {lab_pin.sym} 500 2280 0 1 {name=l144 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 560 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2250 0 0 {name=CWDES model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 2220 0 1 {name=l145 lab=des}
C {lab_pin.sym} 1000 2280 0 1 {name=l146 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 1060 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2250 0 0 {name=CWENS model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 2220 0 1 {name=l147 lab=ens}
C {lab_pin.sym} 1500 2280 0 1 {name=l148 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 1560 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=CWDBS model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2470 0 1 {name=l149 lab=dbs}
C {lab_pin.sym} 0 2530 0 1 {name=l150 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 60 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2500 0 0 {name=CWGP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 2470 0 1 {name=l151 lab=gp}
C {lab_pin.sym} 500 2530 0 1 {name=l152 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 560 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2500 0 0 {name=CWGN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 2470 0 1 {name=l153 lab=gn}
C {lab_pin.sym} 1000 2530 0 1 {name=l154 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 1060 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2500 0 0 {name=CWT model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 2470 0 1 {name=l155 lab=t}
C {lab_pin.sym} 1500 2530 0 1 {name=l156 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 1560 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2750 0 0 {name=CWS1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2720 0 1 {name=l157 lab=s1}
C {lab_pin.sym} 0 2780 0 1 {name=l158 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 60 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2750 0 0 {name=CWS2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 2720 0 1 {name=l159 lab=s2}
C {lab_pin.sym} 500 2780 0 1 {name=l160 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 560 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2750 0 0 {name=CWS3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 2720 0 1 {name=l161 lab=s3}
C {lab_pin.sym} 1000 2780 0 1 {name=l162 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 1060 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2750 0 0 {name=CWS4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 2720 0 1 {name=l163 lab=s4}
C {lab_pin.sym} 1500 2780 0 1 {name=l164 lab=VSS}
T {estimated wire load of an inner net, about 10 um} 1560 2790 0 0 0.2 0.2 {}
