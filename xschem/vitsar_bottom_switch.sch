v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=X}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VCM}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ON}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ONB}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=SE}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=SEB}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=enable}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.3u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.221p ad=0.221p ps=1.98u pd=1.98u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ONB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VCM}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=well}
T {0.65u/0.3u: tau about 400 ns at slow on 4.2 pF; junction and GIDL leakage into a low X grows with width. 0.3u has the lowest threshold} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ON}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=well}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {well to VDD in hold, so an X up to 1.0 V keeps its junctions reverse-biased} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=well}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ON}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=VCM}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {well to VCM in track, no body effect at 0.5 V of drive} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=CWELL model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 lab=well}
C {lab_pin.sym} 1500 30 0 0 {name=l14 lab=VSS}
T {estimated n-well capacitance of MP1} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MH1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 -30 0 1 {name=l15 lab=X}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=help}
C {lab_pin.sym} 2020 30 0 1 {name=l17 lab=help_a}
C {lab_pin.sym} 2020 0 0 1 {name=l18 lab=VSS}
T {pulls X up from below VCM, where the PMOS has only VCM of drive, and ties X to VCM in sleep; three minimum devices leak least} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MH2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2520 -30 0 1 {name=l19 lab=help_a}
C {lab_pin.sym} 2480 0 0 0 {name=l20 lab=help}
C {lab_pin.sym} 2520 30 0 1 {name=l21 lab=help_b}
C {lab_pin.sym} 2520 0 0 1 {name=l22 lab=VSS}
T {minimum, see MH1} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MH3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 220 0 1 {name=l23 lab=help_b}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=help}
C {lab_pin.sym} 20 280 0 1 {name=l25 lab=VCM}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=VSS}
T {minimum, see MH1} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=MGP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 220 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 480 250 0 0 {name=l28 lab=ONB}
C {lab_pin.sym} 520 280 0 1 {name=l29 lab=help}
C {lab_pin.sym} 520 250 0 1 {name=l30 lab=VDD}
T {help: NAND of ONB and enable, high in track and in sleep} 440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MGP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 220 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 980 250 0 0 {name=l32 lab=enable}
C {lab_pin.sym} 1020 280 0 1 {name=l33 lab=help}
C {lab_pin.sym} 1020 250 0 1 {name=l34 lab=VDD}
T {see MGP1} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MGN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 220 0 1 {name=l35 lab=help}
C {lab_pin.sym} 1480 250 0 0 {name=l36 lab=ONB}
C {lab_pin.sym} 1520 280 0 1 {name=l37 lab=help_mid}
C {lab_pin.sym} 1520 250 0 1 {name=l38 lab=VSS}
T {ONB on the output side} 1440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MGN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 220 0 1 {name=l39 lab=help_mid}
C {lab_pin.sym} 1980 250 0 0 {name=l40 lab=enable}
C {lab_pin.sym} 2020 280 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2020 250 0 1 {name=l42 lab=VSS}
T {see MGN1} 1940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 250 0 0 {name=MS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2520 220 0 1 {name=l43 lab=X}
C {lab_pin.sym} 2480 250 0 0 {name=l44 lab=SG}
C {lab_pin.sym} 2520 280 0 1 {name=l45 lab=stack_a}
C {lab_pin.sym} 2520 250 0 1 {name=l46 lab=VSS}
T {settle stack of three minimum devices: 42 uS at slow, about 21 pA into a low X at fast} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 470 0 1 {name=l47 lab=stack_a}
C {lab_pin.sym} -20 500 0 0 {name=l48 lab=SG}
C {lab_pin.sym} 20 530 0 1 {name=l49 lab=stack_b}
C {lab_pin.sym} 20 500 0 1 {name=l50 lab=VSS}
T {minimum, see MS1} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MS3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 470 0 1 {name=l51 lab=stack_b}
C {lab_pin.sym} 480 500 0 0 {name=l52 lab=SG}
C {lab_pin.sym} 520 530 0 1 {name=l53 lab=VCM}
C {lab_pin.sym} 520 500 0 1 {name=l54 lab=VSS}
T {minimum, see MS1} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=CB model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l55 lab=SY}
C {lab_pin.sym} 1000 530 0 0 {name=l56 lab=SB}
T {boost capacitor, about 38 fF; MIM top plate on SY} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 500 0 0 {name=CSG model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l57 lab=SG}
C {lab_pin.sym} 1500 530 0 0 {name=l58 lab=VSS}
T {wire load of SG} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 500 0 0 {name=CSY model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l59 lab=SY}
C {lab_pin.sym} 2000 530 0 0 {name=l60 lab=VSS}
T {wire load of SY} 1940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 500 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2520 470 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2480 500 0 0 {name=l62 lab=SG}
C {lab_pin.sym} 2520 530 0 1 {name=l63 lab=SY}
C {lab_pin.sym} 2520 500 0 1 {name=l64 lab=SY}
T {recharges CB in hold; n-well on SY} 2440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 720 0 1 {name=l65 lab=SY}
C {lab_pin.sym} -20 750 0 0 {name=l66 lab=m6_gate}
C {lab_pin.sym} 20 780 0 1 {name=l67 lab=SG}
C {lab_pin.sym} 20 750 0 1 {name=l68 lab=SY}
T {connects SY to SG while settling} -60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 750 0 0 {name=M6U l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 720 0 1 {name=l69 lab=SY}
C {lab_pin.sym} 480 750 0 0 {name=l70 lab=SG}
C {lab_pin.sym} 520 780 0 1 {name=l71 lab=m6_gate}
C {lab_pin.sym} 520 750 0 1 {name=l72 lab=SY}
T {turns M6 off once SG is low} 440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 720 0 1 {name=l73 lab=m6_gate}
C {lab_pin.sym} 980 750 0 0 {name=l74 lab=son}
C {lab_pin.sym} 1020 780 0 1 {name=l75 lab=SB}
C {lab_pin.sym} 1020 750 0 1 {name=l76 lab=VSS}
T {starts the boost} 940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 720 0 1 {name=l77 lab=m6_gate}
C {lab_pin.sym} 1480 750 0 0 {name=l78 lab=SG}
C {lab_pin.sym} 1520 780 0 1 {name=l79 lab=SB}
C {lab_pin.sym} 1520 750 0 1 {name=l80 lab=VSS}
T {keeps the M6 gate on the bottom plate while SG is high} 1440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 720 0 1 {name=l81 lab=SB}
C {lab_pin.sym} 1980 750 0 0 {name=l82 lab=SG}
C {lab_pin.sym} 2020 780 0 1 {name=l83 lab=VCM}
C {lab_pin.sym} 2020 750 0 1 {name=l84 lab=VSS}
T {puts VCM on the bottom plate} 1940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 750 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2520 720 0 1 {name=l85 lab=SB}
C {lab_pin.sym} 2480 750 0 0 {name=l86 lab=hold_early}
C {lab_pin.sym} 2520 780 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2520 750 0 1 {name=l88 lab=VSS}
T {bottom plate pull-down; on early, released late} 2440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M4C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 970 0 1 {name=l89 lab=SG}
C {lab_pin.sym} -20 1000 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l91 lab=cascode}
C {lab_pin.sym} 20 1000 0 1 {name=l92 lab=VSS}
T {cascode of the SG pull-down, gate on VDD} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 970 0 1 {name=l93 lab=cascode}
C {lab_pin.sym} 480 1000 0 0 {name=l94 lab=hold_late}
C {lab_pin.sym} 520 1030 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 520 1000 0 1 {name=l96 lab=VSS}
T {SG pull-down, weak so the cascode node stays high while SG falls} 440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M4H l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 970 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l98 lab=hold_late}
C {lab_pin.sym} 1020 1030 0 1 {name=l99 lab=cascode}
C {lab_pin.sym} 1020 1000 0 1 {name=l100 lab=VDD}
T {holds the cascode node at VDD while settling} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 970 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1480 1000 0 0 {name=l102 lab=enable}
C {lab_pin.sym} 1520 1030 0 1 {name=l103 lab=enable_b}
C {lab_pin.sym} 1520 1000 0 1 {name=l104 lab=VDD}
T {enable inverter} 1440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 970 0 1 {name=l105 lab=enable_b}
C {lab_pin.sym} 1980 1000 0 0 {name=l106 lab=enable}
C {lab_pin.sym} 2020 1030 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2020 1000 0 1 {name=l108 lab=VSS}
T {enable inverter} 1940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1000 0 0 {name=MOP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2520 970 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2480 1000 0 0 {name=l110 lab=enable_b}
C {lab_pin.sym} 2520 1030 0 1 {name=l111 lab=son_mid}
C {lab_pin.sym} 2520 1000 0 1 {name=l112 lab=VDD}
T {son: NOR of SEB and enable_b} 2440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MOP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1220 0 1 {name=l113 lab=son_mid}
C {lab_pin.sym} -20 1250 0 0 {name=l114 lab=SEB}
C {lab_pin.sym} 20 1280 0 1 {name=l115 lab=son}
C {lab_pin.sym} 20 1250 0 1 {name=l116 lab=VDD}
T {SEB on the output side} -60 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1250 0 0 {name=MON1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 1220 0 1 {name=l117 lab=son}
C {lab_pin.sym} 480 1250 0 0 {name=l118 lab=SEB}
C {lab_pin.sym} 520 1280 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 520 1250 0 1 {name=l120 lab=VSS}
T {son low at once when SE falls} 440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 0 0 {name=MON2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 1220 0 1 {name=l121 lab=son}
C {lab_pin.sym} 980 1250 0 0 {name=l122 lab=enable_b}
C {lab_pin.sym} 1020 1280 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1020 1250 0 1 {name=l124 lab=VSS}
T {son low at once when enable falls} 940 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1250 0 0 {name=MHP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 1220 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1480 1250 0 0 {name=l126 lab=SE}
C {lab_pin.sym} 1520 1280 0 1 {name=l127 lab=hold_early}
C {lab_pin.sym} 1520 1250 0 1 {name=l128 lab=VDD}
T {hold_early rises at once when SE or enable falls} 1440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1250 0 0 {name=MHP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 1220 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1980 1250 0 0 {name=l130 lab=enable}
C {lab_pin.sym} 2020 1280 0 1 {name=l131 lab=hold_early}
C {lab_pin.sym} 2020 1250 0 1 {name=l132 lab=VDD}
T {see MHP1} 1940 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1250 0 0 {name=MHN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2520 1220 0 1 {name=l133 lab=hold_early}
C {lab_pin.sym} 2480 1250 0 0 {name=l134 lab=SE}
C {lab_pin.sym} 2520 1280 0 1 {name=l135 lab=early_mid}
C {lab_pin.sym} 2520 1250 0 1 {name=l136 lab=VSS}
T {hold_early falls late} 2440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MHN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1470 0 1 {name=l137 lab=early_mid}
C {lab_pin.sym} -20 1500 0 0 {name=l138 lab=enable}
C {lab_pin.sym} 20 1530 0 1 {name=l139 lab=early_low}
C {lab_pin.sym} 20 1500 0 1 {name=l140 lab=VSS}
T {see MHN1} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=MHR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 1470 0 1 {name=l141 lab=early_low}
C {lab_pin.sym} 480 1500 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 520 1530 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 520 1500 0 1 {name=l144 lab=VSS}
T {minimum, static gate: slow fall of hold_early} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1500 0 0 {name=CHE model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l145 lab=hold_early}
C {lab_pin.sym} 1000 1530 0 0 {name=l146 lab=VSS}
T {about 6 fF, sets the M9 release with MHR} 940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MLR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 1470 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1480 1500 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 1520 1530 0 1 {name=l149 lab=late_high}
C {lab_pin.sym} 1520 1500 0 1 {name=l150 lab=VDD}
T {minimum, static gate: slow rise of hold_late} 1440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MLP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 1470 0 1 {name=l151 lab=late_high}
C {lab_pin.sym} 1980 1500 0 0 {name=l152 lab=SE}
C {lab_pin.sym} 2020 1530 0 1 {name=l153 lab=hold_late}
C {lab_pin.sym} 2020 1500 0 1 {name=l154 lab=VDD}
T {hold_late rises late} 1940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1500 0 0 {name=MLP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2520 1470 0 1 {name=l155 lab=late_high}
C {lab_pin.sym} 2480 1500 0 0 {name=l156 lab=enable}
C {lab_pin.sym} 2520 1530 0 1 {name=l157 lab=hold_late}
C {lab_pin.sym} 2520 1500 0 1 {name=l158 lab=VDD}
T {see MLP1} 2440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MLN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1720 0 1 {name=l159 lab=hold_late}
C {lab_pin.sym} -20 1750 0 0 {name=l160 lab=SE}
C {lab_pin.sym} 20 1780 0 1 {name=l161 lab=late_mid}
C {lab_pin.sym} 20 1750 0 1 {name=l162 lab=VSS}
T {hold_late falls at once, M4 off before the boost} -60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1750 0 0 {name=MLN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 1720 0 1 {name=l163 lab=late_mid}
C {lab_pin.sym} 480 1750 0 0 {name=l164 lab=enable}
C {lab_pin.sym} 520 1780 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 520 1750 0 1 {name=l166 lab=VSS}
T {see MLN1} 440 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1750 0 0 {name=CHL model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1720 0 0 {name=l167 lab=hold_late}
C {lab_pin.sym} 1000 1780 0 0 {name=l168 lab=VSS}
T {about 6 fF, sets the M4 delay with MLR} 940 1800 0 0 0.2 0.2 {}
