v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=sample}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=settle}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=track}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ON}
C {opin.sym} -400 -320 0 0 {name=p5 lab=ONB}
C {opin.sym} -400 -300 0 0 {name=p6 lab=SE}
C {opin.sym} -400 -280 0 0 {name=p7 lab=SEB}
C {opin.sym} -400 -260 0 0 {name=p8 lab=TK}
C {opin.sym} -400 -240 0 0 {name=p9 lab=TKB}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=sample_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sample}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {small first stage, slow internal edge} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=sample}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=sample_b}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {2x the NMOS for balanced edges} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CSB model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 lab=sample_b}
C {lab_pin.sym} 1000 30 0 0 {name=l10 lab=VSS}
T {about 6 fF, keeps the output stage from being kicked past the rails} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 -30 0 1 {name=l11 lab=ON}
C {lab_pin.sym} 1480 0 0 0 {name=l12 lab=sample_b}
C {lab_pin.sym} 1520 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l14 lab=VSS}
T {drives the well switch, the tie gate and M3, about 10 fF; no faster, so ONB is not kicked past the rails} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=sample_b}
C {lab_pin.sym} 2020 30 0 1 {name=l17 lab=ON}
C {lab_pin.sym} 2020 0 0 1 {name=l18 lab=VDD}
T {balanced with M2N} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2520 -30 0 1 {name=l19 lab=ONB}
C {lab_pin.sym} 2480 0 0 0 {name=l20 lab=ON}
C {lab_pin.sym} 2520 30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l22 lab=VSS}
T {ONB follows ON} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 220 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=ON}
C {lab_pin.sym} 20 280 0 1 {name=l25 lab=ONB}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=VDD}
T {drives the plain-path PMOS gate} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 250 0 0 {name=CONB model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 220 0 0 {name=l27 lab=ONB}
C {lab_pin.sym} 500 280 0 0 {name=l28 lab=VSS}
T {about 6 fF, damps the kick of ONB past the rails when ON switches} 440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=M7N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 220 0 1 {name=l29 lab=settle_b}
C {lab_pin.sym} 980 250 0 0 {name=l30 lab=settle}
C {lab_pin.sym} 1020 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l32 lab=VSS}
T {same as M1N, so SE falls with ON} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=M7P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 220 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1480 250 0 0 {name=l34 lab=settle}
C {lab_pin.sym} 1520 280 0 1 {name=l35 lab=settle_b}
C {lab_pin.sym} 1520 250 0 1 {name=l36 lab=VDD}
T {same as M1P} 1440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 250 0 0 {name=CSL model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 220 0 0 {name=l37 lab=settle_b}
C {lab_pin.sym} 2000 280 0 0 {name=l38 lab=VSS}
T {same as CSB} 1940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 250 0 0 {name=M8N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2520 220 0 1 {name=l39 lab=SE}
C {lab_pin.sym} 2480 250 0 0 {name=l40 lab=settle_b}
C {lab_pin.sym} 2520 280 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2520 250 0 1 {name=l42 lab=VSS}
T {same as M2N; SE carries about the load of ON} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M8P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l44 lab=settle_b}
C {lab_pin.sym} 20 530 0 1 {name=l45 lab=SE}
C {lab_pin.sym} 20 500 0 1 {name=l46 lab=VDD}
T {same as M2P} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=M9N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 470 0 1 {name=l47 lab=SEB}
C {lab_pin.sym} 480 500 0 0 {name=l48 lab=SE}
C {lab_pin.sym} 520 530 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 520 500 0 1 {name=l50 lab=VSS}
T {same as M3N, so SE sees the load that ON sees} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=M9P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1020 470 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=l52 lab=SE}
C {lab_pin.sym} 1020 530 0 1 {name=l53 lab=SEB}
C {lab_pin.sym} 1020 500 0 1 {name=l54 lab=VDD}
T {same as M3P} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=CSEB model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l55 lab=SEB}
C {lab_pin.sym} 1500 530 0 0 {name=l56 lab=VSS}
T {same as CONB} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=M4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 470 0 1 {name=l57 lab=track_b}
C {lab_pin.sym} 1980 500 0 0 {name=l58 lab=track}
C {lab_pin.sym} 2020 530 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2020 500 0 1 {name=l60 lab=VSS}
T {small first stage, slow internal edge} 1940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 500 0 0 {name=M4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2520 470 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2480 500 0 0 {name=l62 lab=track}
C {lab_pin.sym} 2520 530 0 1 {name=l63 lab=track_b}
C {lab_pin.sym} 2520 500 0 1 {name=l64 lab=VDD}
T {2x the NMOS for balanced edges} 2440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=CTB model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l65 lab=track_b}
C {lab_pin.sym} 0 780 0 0 {name=l66 lab=VSS}
T {about 6 fF, keeps the output stage from being kicked past the rails} -60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=M5N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 720 0 1 {name=l67 lab=TK}
C {lab_pin.sym} 480 750 0 0 {name=l68 lab=track_b}
C {lab_pin.sym} 520 780 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 520 750 0 1 {name=l70 lab=VSS}
T {drives M5, M6N and the two delay stages of the bootstrap, about 5 fF} 440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=M5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 720 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 980 750 0 0 {name=l72 lab=track_b}
C {lab_pin.sym} 1020 780 0 1 {name=l73 lab=TK}
C {lab_pin.sym} 1020 750 0 1 {name=l74 lab=VDD}
T {balanced with M5N} 940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=M6N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 720 0 1 {name=l75 lab=TKB}
C {lab_pin.sym} 1480 750 0 0 {name=l76 lab=TK}
C {lab_pin.sym} 1520 780 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l78 lab=VSS}
T {TKB follows TK and drives the hold pull-down M9} 1440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 750 0 0 {name=M6P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 720 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1980 750 0 0 {name=l80 lab=TK}
C {lab_pin.sym} 2020 780 0 1 {name=l81 lab=TKB}
C {lab_pin.sym} 2020 750 0 1 {name=l82 lab=VDD}
T {balanced with M6N} 1940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 750 0 0 {name=CTKB model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 720 0 0 {name=l83 lab=TKB}
C {lab_pin.sym} 2500 780 0 0 {name=l84 lab=VSS}
T {about 6 fF, as on ONB: TK rising kicked TKB 45 mV over VDD at slow in the bootstrap bench} 2440 800 0 0 0.2 0.2 {}
