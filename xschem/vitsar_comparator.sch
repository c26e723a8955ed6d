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
C {sg13g2_pr/sg13_lv_nmos.sym} 220 800 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 240 770 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 200 800 0 0 {name=l10 lab=evaluate}
C {lab_pin.sym} 240 830 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 240 800 0 1 {name=l12 lab=VSS}
T {M7 0.5u/0.5u: tail: long, so the tail falls gently} 260 740 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 240 -30 0 1 {name=l29 lab=out_p}
C {lab_pin.sym} 200 0 0 0 {name=l30 lab=release}
C {lab_pin.sym} 240 30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 240 0 0 1 {name=l32 lab=VDD}
T {M8 0.15u/0.13u: reset: minimum, small release kick} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 680 -30 0 1 {name=l33 lab=out_n}
C {lab_pin.sym} 640 0 0 0 {name=l34 lab=release}
C {lab_pin.sym} 680 30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 680 0 0 1 {name=l36 lab=VDD}
T {M9 0.15u/0.13u: reset: minimum, small release kick} 700 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 400 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 240 370 0 1 {name=l37 lab=drain_p}
C {lab_pin.sym} 200 400 0 0 {name=l38 lab=release}
C {lab_pin.sym} 240 430 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 240 400 0 1 {name=l40 lab=VDD}
T {M10 0.15u/0.13u: reset: minimum, small release kick} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 400 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 680 370 0 1 {name=l41 lab=drain_n}
C {lab_pin.sym} 640 400 0 0 {name=l42 lab=release}
C {lab_pin.sym} 680 430 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 680 400 0 1 {name=l44 lab=VDD}
T {M11 0.15u/0.13u: reset: minimum, small release kick} 700 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 200 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 240 170 0 1 {name=l45 lab=out_n}
C {lab_pin.sym} 200 200 0 0 {name=l46 lab=release}
C {lab_pin.sym} 240 230 0 1 {name=l47 lab=out_p}
C {lab_pin.sym} 240 200 0 1 {name=l48 lab=VDD}
T {M24 0.15u/0.13u: equalizer: the rising output cannot kick the other above VDD} 260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1120 370 0 1 {name=l49 lab=win_p}
C {lab_pin.sym} 1080 400 0 0 {name=l50 lab=out_p}
C {lab_pin.sym} 1120 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1120 400 0 1 {name=l52 lab=VSS}
T {M12 0.5u/0.13u: strong NMOS: low threshold ignores the common-mode dip} 1140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1120 170 0 1 {name=l53 lab=win_p}
C {lab_pin.sym} 1080 200 0 0 {name=l54 lab=out_p}
C {lab_pin.sym} 1120 230 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1120 200 0 1 {name=l56 lab=VDD}
T {M13 0.15u/0.13u: weak pull-up: low threshold} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1340 370 0 1 {name=l57 lab=win_n}
C {lab_pin.sym} 1300 400 0 0 {name=l58 lab=out_n}
C {lab_pin.sym} 1340 430 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1340 400 0 1 {name=l60 lab=VSS}
T {M14 0.5u/0.13u: strong NMOS: low threshold ignores the common-mode dip} 1360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 200 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1340 170 0 1 {name=l61 lab=win_n}
C {lab_pin.sym} 1300 200 0 0 {name=l62 lab=out_n}
C {lab_pin.sym} 1340 230 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1340 200 0 1 {name=l64 lab=VDD}
T {M15 0.15u/0.13u: weak pull-up: low threshold} 1360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1780 570 0 1 {name=l65 lab=compare_n}
C {lab_pin.sym} 1740 600 0 0 {name=l66 lab=win_p}
C {lab_pin.sym} 1780 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1780 600 0 1 {name=l68 lab=VSS}
T {M16 1u/0.13u: set: overpowers keeper M18} 1800 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 600 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2440 570 0 1 {name=l69 lab=compare_p}
C {lab_pin.sym} 2400 600 0 0 {name=l70 lab=win_n}
C {lab_pin.sym} 2440 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2440 600 0 1 {name=l72 lab=VSS}
T {M20 1u/0.13u: set: overpowers keeper M22} 2460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 600 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2000 570 0 1 {name=l73 lab=compare_n}
C {lab_pin.sym} 1960 600 0 0 {name=l74 lab=compare_p}
C {lab_pin.sym} 2000 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2000 600 0 1 {name=l76 lab=VSS}
T {M17 0.3u/0.13u: keeper} 2020 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 200 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2000 170 0 1 {name=l77 lab=compare_n}
C {lab_pin.sym} 1960 200 0 0 {name=l78 lab=compare_p}
C {lab_pin.sym} 2000 230 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2000 200 0 1 {name=l80 lab=VDD}
T {M18 0.3u/0.13u: keeper: weak, drives 10 fF} 2020 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 600 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2660 570 0 1 {name=l81 lab=compare_p}
C {lab_pin.sym} 2620 600 0 0 {name=l82 lab=compare_n}
C {lab_pin.sym} 2660 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2660 600 0 1 {name=l84 lab=VSS}
T {M21 0.3u/0.13u: keeper} 2680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 200 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2660 170 0 1 {name=l85 lab=compare_p}
C {lab_pin.sym} 2620 200 0 0 {name=l86 lab=compare_n}
C {lab_pin.sym} 2660 230 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2660 200 0 1 {name=l88 lab=VDD}
T {M22 0.3u/0.13u: keeper: weak, drives 10 fF} 2680 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1170 0 1 {name=l89 lab=strobe_b}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=strobe}
C {lab_pin.sym} 20 1230 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l92 lab=VSS}
T {M25 0.3u/0.13u: strobe buffer} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 970 0 1 {name=l93 lab=strobe_b}
C {lab_pin.sym} -20 1000 0 0 {name=l94 lab=strobe}
C {lab_pin.sym} 20 1030 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l96 lab=VDD}
T {M26 0.6u/0.13u: strobe buffer} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1200 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 460 1170 0 1 {name=l97 lab=evaluate}
C {lab_pin.sym} 420 1200 0 0 {name=l98 lab=strobe_b}
C {lab_pin.sym} 460 1230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 460 1200 0 1 {name=l100 lab=VSS}
T {M27 0.15u/0.13u: tail driver: slow edges} 480 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1000 0 0 {name=M28 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 460 970 0 1 {name=l101 lab=evaluate}
C {lab_pin.sym} 420 1000 0 0 {name=l102 lab=strobe_b}
C {lab_pin.sym} 460 1030 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 460 1000 0 1 {name=l104 lab=VDD}
T {M28 0.15u/0.3u: tail driver: slow edges} 480 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1200 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 900 1170 0 1 {name=l105 lab=evaluate_b}
C {lab_pin.sym} 860 1200 0 0 {name=l106 lab=evaluate}
C {lab_pin.sym} 900 1230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 900 1200 0 1 {name=l108 lab=VSS}
T {M29 0.3u/0.13u: release delay} 920 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1000 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 900 970 0 1 {name=l109 lab=evaluate_b}
C {lab_pin.sym} 860 1000 0 0 {name=l110 lab=evaluate}
C {lab_pin.sym} 900 1030 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 900 1000 0 1 {name=l112 lab=VDD}
T {M30 0.6u/0.13u: release delay} 920 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1200 0 0 {name=M31 l=0.7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1340 1170 0 1 {name=l113 lab=release}
C {lab_pin.sym} 1300 1200 0 0 {name=l114 lab=evaluate_b}
C {lab_pin.sym} 1340 1230 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1340 1200 0 1 {name=l116 lab=VSS}
T {M31 0.15u/0.7u: release driver: weak, so the drains rise gently at reset and the tail follows through the high input} 1360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1000 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1340 970 0 1 {name=l117 lab=release}
C {lab_pin.sym} 1300 1000 0 0 {name=l118 lab=evaluate_b}
C {lab_pin.sym} 1340 1030 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1340 1000 0 1 {name=l120 lab=VDD}
T {M32 0.6u/0.13u: release driver} 1360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=M33 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1120 1370 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1080 1400 0 0 {name=l122 lab=evaluate_b}
C {lab_pin.sym} 1120 1430 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1120 1400 0 1 {name=l124 lab=VSS}
T {M33 1u/1u: MOS capacitor: release follows the tail by about 0.3 ns, so the input channel charge cannot lift the drains} 1140 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1400 0 0 {name=M34 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 680 1370 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 640 1400 0 0 {name=l126 lab=evaluate}
C {lab_pin.sym} 680 1430 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 680 1400 0 1 {name=l128 lab=VDD}
T {M34 2u/1u: MOS capacitor: slows both tail gate edges, so the pair channel charge moves slowly at full-scale inputs} 700 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1400 0 0 {name=M37 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1560 1370 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1520 1400 0 0 {name=l130 lab=release}
C {lab_pin.sym} 1560 1430 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1560 1400 0 1 {name=l132 lab=VSS}
T {M37 0.5u/0.5u: MOS capacitor: damps the release edge} 1580 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1600 0 0 {name=M38 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1560 1570 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1520 1600 0 0 {name=l134 lab=release}
C {lab_pin.sym} 1560 1630 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1560 1600 0 1 {name=l136 lab=VDD}
T {M38 0.5u/0.5u: MOS capacitor: damps the release edge} 1580 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1400 0 0 {name=M35 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 240 1370 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 200 1400 0 0 {name=l138 lab=strobe_b}
C {lab_pin.sym} 240 1430 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 240 1400 0 1 {name=l140 lab=VSS}
T {M35 1u/1u: MOS capacitor: damps the strobe edge} 260 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1600 0 0 {name=M36 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 240 1570 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 200 1600 0 0 {name=l142 lab=strobe_b}
C {lab_pin.sym} 240 1630 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 240 1600 0 1 {name=l144 lab=VDD}
T {M36 1u/1u: MOS capacitor: damps the strobe edge} 260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 600 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 880 570 0 1 {name=l145 lab=out_p}
C {lab_pin.sym} 880 630 0 1 {name=l146 lab=VSS}
T {wire load estimate} 900 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 800 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 880 770 0 1 {name=l147 lab=out_n}
C {lab_pin.sym} 880 830 0 1 {name=l148 lab=VSS}
T {wire load estimate} 900 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 600 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 660 570 0 1 {name=l149 lab=drain_p}
C {lab_pin.sym} 660 630 0 1 {name=l150 lab=VSS}
T {wire load estimate} 680 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 800 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l151 lab=drain_n}
C {lab_pin.sym} 660 830 0 1 {name=l152 lab=VSS}
T {wire load estimate} 680 740 0 0 0.2 0.2 {}
