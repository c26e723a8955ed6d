v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=strobe}
C {opin.sym} -400 -140 0 0 {name=p4 lab=compare_p}
C {opin.sym} -400 -120 0 0 {name=p5 lab=compare_n}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 570 0 1 {name=l1 lab=drain_p}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 630 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l4 lab=VSS}
T {M1 0.5u/3u: input pair: narrow for gate current, long for offset} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=M2 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 460 570 0 1 {name=l5 lab=drain_n}
C {lab_pin.sym} 420 600 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 460 630 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 460 600 0 1 {name=l8 lab=VSS}
T {M2 0.5u/3u: input pair: narrow for gate current, long for offset} 480 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 800 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 240 770 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 200 800 0 0 {name=l10 lab=strobe}
C {lab_pin.sym} 240 830 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 240 800 0 1 {name=l12 lab=VSS}
T {M7 1u/0.13u: tail switch} 260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=out_p}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=out_n}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=drain_p}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=VSS}
T {M3 1u/0.2u: latch NMOS} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 400 0 0 {name=M4 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 460 370 0 1 {name=l17 lab=out_n}
C {lab_pin.sym} 420 400 0 0 {name=l18 lab=out_p}
C {lab_pin.sym} 460 430 0 1 {name=l19 lab=drain_n}
C {lab_pin.sym} 460 400 0 1 {name=l20 lab=VSS}
T {M4 1u/0.2u: latch NMOS} 480 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=out_p}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=out_n}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=VDD}
T {M5 1u/0.2u: latch PMOS} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 200 0 0 {name=M6 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 460 170 0 1 {name=l25 lab=out_n}
C {lab_pin.sym} 420 200 0 0 {name=l26 lab=out_p}
C {lab_pin.sym} 460 230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 460 200 0 1 {name=l28 lab=VDD}
T {M6 1u/0.2u: latch PMOS} 480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 240 -30 0 1 {name=l29 lab=out_p}
C {lab_pin.sym} 200 0 0 0 {name=l30 lab=strobe}
C {lab_pin.sym} 240 30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 240 0 0 1 {name=l32 lab=VDD}
T {M8 0.5u/0.13u: reset} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 -30 0 1 {name=l33 lab=out_n}
C {lab_pin.sym} 640 0 0 0 {name=l34 lab=strobe}
C {lab_pin.sym} 680 30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 680 0 0 1 {name=l36 lab=VDD}
T {M9 0.5u/0.13u: reset} 700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 240 370 0 1 {name=l37 lab=drain_p}
C {lab_pin.sym} 200 400 0 0 {name=l38 lab=strobe}
C {lab_pin.sym} 240 430 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 240 400 0 1 {name=l40 lab=VDD}
T {M10 0.5u/0.13u: reset} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 370 0 1 {name=l41 lab=drain_n}
C {lab_pin.sym} 640 400 0 0 {name=l42 lab=strobe}
C {lab_pin.sym} 680 430 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 680 400 0 1 {name=l44 lab=VDD}
T {M11 0.5u/0.13u: reset} 700 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1120 370 0 1 {name=l45 lab=win_p}
C {lab_pin.sym} 1080 400 0 0 {name=l46 lab=out_p}
C {lab_pin.sym} 1120 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 400 0 1 {name=l48 lab=VSS}
T {M12 1u/0.13u: low threshold} 1140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1120 170 0 1 {name=l49 lab=win_p}
C {lab_pin.sym} 1080 200 0 0 {name=l50 lab=out_p}
C {lab_pin.sym} 1120 230 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1120 200 0 1 {name=l52 lab=VDD}
T {M13 0.3u/0.13u: weak pull-up} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1340 370 0 1 {name=l53 lab=win_n}
C {lab_pin.sym} 1300 400 0 0 {name=l54 lab=out_n}
C {lab_pin.sym} 1340 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1340 400 0 1 {name=l56 lab=VSS}
T {M14 1u/0.13u: low threshold} 1360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 200 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1340 170 0 1 {name=l57 lab=win_n}
C {lab_pin.sym} 1300 200 0 0 {name=l58 lab=out_n}
C {lab_pin.sym} 1340 230 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1340 200 0 1 {name=l60 lab=VDD}
T {M15 0.3u/0.13u: weak pull-up} 1360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1780 570 0 1 {name=l61 lab=compare_n}
C {lab_pin.sym} 1740 600 0 0 {name=l62 lab=win_p}
C {lab_pin.sym} 1780 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1780 600 0 1 {name=l64 lab=VSS}
T {M16 0.5u/0.13u: set} 1800 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 600 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2000 570 0 1 {name=l65 lab=compare_n}
C {lab_pin.sym} 1960 600 0 0 {name=l66 lab=compare_p}
C {lab_pin.sym} 2000 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2000 600 0 1 {name=l68 lab=VSS}
T {M17 0.5u/0.13u: hold} 2020 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1780 170 0 1 {name=l69 lab=mid_n}
C {lab_pin.sym} 1740 200 0 0 {name=l70 lab=win_p}
C {lab_pin.sym} 1780 230 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1780 200 0 1 {name=l72 lab=VDD}
T {M18 1u/0.13u: series pair drives 10 fF} 1800 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 400 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1780 370 0 1 {name=l73 lab=compare_n}
C {lab_pin.sym} 1740 400 0 0 {name=l74 lab=compare_p}
C {lab_pin.sym} 1780 430 0 1 {name=l75 lab=mid_n}
C {lab_pin.sym} 1780 400 0 1 {name=l76 lab=VDD}
T {M19 1u/0.13u: series pair drives 10 fF} 1800 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 600 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2440 570 0 1 {name=l77 lab=compare_p}
C {lab_pin.sym} 2400 600 0 0 {name=l78 lab=win_n}
C {lab_pin.sym} 2440 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2440 600 0 1 {name=l80 lab=VSS}
T {M20 0.5u/0.13u: set} 2460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 600 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2660 570 0 1 {name=l81 lab=compare_p}
C {lab_pin.sym} 2620 600 0 0 {name=l82 lab=compare_n}
C {lab_pin.sym} 2660 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2660 600 0 1 {name=l84 lab=VSS}
T {M21 0.5u/0.13u: hold} 2680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 200 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2440 170 0 1 {name=l85 lab=mid_p}
C {lab_pin.sym} 2400 200 0 0 {name=l86 lab=win_n}
C {lab_pin.sym} 2440 230 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2440 200 0 1 {name=l88 lab=VDD}
T {M22 1u/0.13u: series pair drives 10 fF} 2460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 400 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2440 370 0 1 {name=l89 lab=compare_p}
C {lab_pin.sym} 2400 400 0 0 {name=l90 lab=compare_n}
C {lab_pin.sym} 2440 430 0 1 {name=l91 lab=mid_p}
C {lab_pin.sym} 2440 400 0 1 {name=l92 lab=VDD}
T {M23 1u/0.13u: series pair drives 10 fF} 2460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 600 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 880 570 0 1 {name=l93 lab=out_p}
C {lab_pin.sym} 880 630 0 1 {name=l94 lab=VSS}
T {wire load estimate} 900 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 800 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 880 770 0 1 {name=l95 lab=out_n}
C {lab_pin.sym} 880 830 0 1 {name=l96 lab=VSS}
T {wire load estimate} 900 740 0 0 0.2 0.2 {}
