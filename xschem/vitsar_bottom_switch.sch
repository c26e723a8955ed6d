v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=X}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VCM}
C {iopin.sym} -400 -370 0 0 {name=p10 lab=VB}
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
T {well to VCM in track, no body effect at 0.55 V of drive} 940 50 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 980 250 0 0 {name=l32 lab=enable_i}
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
C {lab_pin.sym} 1980 250 0 0 {name=l40 lab=enable_i}
C {lab_pin.sym} 2020 280 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2020 250 0 1 {name=l42 lab=VSS}
T {see MGN1} 1940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 250 0 0 {name=CGM model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 220 0 0 {name=l43 lab=help_mid}
C {lab_pin.sym} 2500 280 0 0 {name=l44 lab=VSS}
T {see CSM} 2440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 250 0 0 {name=MGK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3020 220 0 1 {name=l191 lab=help}
C {lab_pin.sym} 2980 250 0 0 {name=l192 lab=enable_i}
C {lab_pin.sym} 3020 280 0 1 {name=l193 lab=help_mid}
C {lab_pin.sym} 3020 250 0 1 {name=l194 lab=VDD}
T {ties help_mid to help while enable is low, so the stack node never floats at VSS when enable falls; it turns on before MGN2 turns off} 2940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 250 0 0 {name=CHELP model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 220 0 0 {name=l195 lab=help}
C {lab_pin.sym} 3500 280 0 0 {name=l196 lab=VSS}
T {about 6 fF: the ONB edges kicked help 50 to 60 mV past the rails at slow before the gate answered} 3440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 470 0 1 {name=l45 lab=X}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=SG}
C {lab_pin.sym} 20 530 0 1 {name=l47 lab=stack_a}
C {lab_pin.sym} 20 500 0 1 {name=l48 lab=VSS}
T {settle stack of three minimum devices: 42 uS at slow, about 21 pA into a low X at fast} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 470 0 1 {name=l49 lab=stack_a}
C {lab_pin.sym} 480 500 0 0 {name=l50 lab=SG}
C {lab_pin.sym} 520 530 0 1 {name=l51 lab=stack_b}
C {lab_pin.sym} 520 500 0 1 {name=l52 lab=VSS}
T {minimum, see MS1} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MS3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 470 0 1 {name=l53 lab=stack_b}
C {lab_pin.sym} 980 500 0 0 {name=l54 lab=SG}
C {lab_pin.sym} 1020 530 0 1 {name=l55 lab=VCM}
C {lab_pin.sym} 1020 500 0 1 {name=l56 lab=VSS}
T {minimum, see MS1} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=CB model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l57 lab=SY}
C {lab_pin.sym} 1500 530 0 0 {name=l58 lab=SB}
T {boost capacitor, about 300 fF: lifts SG to about VB + 0.85 VDD against the 44 fF that the drawn core puts on SG and SY; MIM top plate on SY} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 500 0 0 {name=CSG model=cparasitic C=28f spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l59 lab=SG}
C {lab_pin.sym} 2000 530 0 0 {name=l60 lab=VSS}
T {wire load of SG, as extracted from the drawn core} 1940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 500 0 0 {name=CSY model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2500 470 0 0 {name=l61 lab=SY}
C {lab_pin.sym} 2500 530 0 0 {name=l62 lab=VSS}
T {wire load of SY, as extracted from the drawn core} 2440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 720 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l64 lab=SG}
C {lab_pin.sym} 20 780 0 1 {name=l65 lab=SY}
C {lab_pin.sym} 20 750 0 1 {name=l66 lab=SY}
T {recharges CB in hold; n-well on SY} -60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 750 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 720 0 1 {name=l67 lab=SY}
C {lab_pin.sym} 480 750 0 0 {name=l68 lab=m6_gate}
C {lab_pin.sym} 520 780 0 1 {name=l69 lab=SG}
C {lab_pin.sym} 520 750 0 1 {name=l70 lab=SY}
T {connects SY to SG while settling} 440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 750 0 0 {name=M6U l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 720 0 1 {name=l71 lab=SY}
C {lab_pin.sym} 980 750 0 0 {name=l72 lab=SG}
C {lab_pin.sym} 1020 780 0 1 {name=l73 lab=m6_gate}
C {lab_pin.sym} 1020 750 0 1 {name=l74 lab=SY}
T {turns M6 off once SG is low} 940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 720 0 1 {name=l75 lab=m6_gate}
C {lab_pin.sym} 1480 750 0 0 {name=l76 lab=son}
C {lab_pin.sym} 1520 780 0 1 {name=l77 lab=SB}
C {lab_pin.sym} 1520 750 0 1 {name=l78 lab=VSS}
T {starts the boost} 1440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 750 0 0 {name=CM6 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 720 0 0 {name=l79 lab=m6_gate}
C {lab_pin.sym} 2000 780 0 0 {name=l80 lab=SY}
T {about 3.5 fF: M6 turns on over about 1 ns, so M9 can hold SB} 1940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 750 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2520 720 0 1 {name=l81 lab=m6_gate}
C {lab_pin.sym} 2480 750 0 0 {name=l82 lab=SG}
C {lab_pin.sym} 2520 780 0 1 {name=l83 lab=SB}
C {lab_pin.sym} 2520 750 0 1 {name=l84 lab=VSS}
T {keeps the M6 gate on the bottom plate while SG is high} 2440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 970 0 1 {name=l85 lab=SB}
C {lab_pin.sym} -20 1000 0 0 {name=l86 lab=SG}
C {lab_pin.sym} 20 1030 0 1 {name=l87 lab=VB}
C {lab_pin.sym} 20 1000 0 1 {name=l88 lab=VSS}
T {puts VB on the bottom plate. VB has its own divider, so the boost charge is not taken from VCM, which X follows} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 520 970 0 1 {name=l89 lab=SB}
C {lab_pin.sym} 480 1000 0 0 {name=l90 lab=hold_early}
C {lab_pin.sym} 520 1030 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 520 1000 0 1 {name=l92 lab=VSS}
T {bottom plate pull-down, on early and released late; 1.5u holds SB near VSS while SG draws its charge from the 300 fF CB} 440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=M4C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 970 0 1 {name=l93 lab=SG}
C {lab_pin.sym} 980 1000 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1020 1030 0 1 {name=l95 lab=cascode}
C {lab_pin.sym} 1020 1000 0 1 {name=l96 lab=VSS}
T {cascode of the SG pull-down, gate on VDD} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 970 0 1 {name=l97 lab=cascode}
C {lab_pin.sym} 1480 1000 0 0 {name=l98 lab=hold_late}
C {lab_pin.sym} 1520 1030 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l100 lab=VSS}
T {SG pull-down, weak so the cascode node stays high while SG falls} 1440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=M4H l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 970 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1980 1000 0 0 {name=l102 lab=hold_late}
C {lab_pin.sym} 2020 1030 0 1 {name=l103 lab=cascode}
C {lab_pin.sym} 2020 1000 0 1 {name=l104 lab=VDD}
T {holds the cascode node at VDD while settling} 1940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1000 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2520 970 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2480 1000 0 0 {name=l106 lab=enable}
C {lab_pin.sym} 2520 1030 0 1 {name=l107 lab=enable_b}
C {lab_pin.sym} 2520 1000 0 1 {name=l108 lab=VDD}
T {small first stage, slow internal edge} 2440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1220 0 1 {name=l109 lab=enable_b}
C {lab_pin.sym} -20 1250 0 0 {name=l110 lab=enable}
C {lab_pin.sym} 20 1280 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l112 lab=VSS}
T {small first stage, slow internal edge} -60 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1250 0 0 {name=CEB model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1220 0 0 {name=l113 lab=enable_b}
C {lab_pin.sym} 500 1280 0 0 {name=l114 lab=VSS}
T {about 6 fF: the 100 ps enable edge must not kick the stack nodes below} 440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1250 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 1220 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 980 1250 0 0 {name=l116 lab=enable_b}
C {lab_pin.sym} 1020 1280 0 1 {name=l117 lab=enable_i}
C {lab_pin.sym} 1020 1250 0 1 {name=l118 lab=VDD}
T {buffered enable for the gates below} 940 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 1220 0 1 {name=l119 lab=enable_i}
C {lab_pin.sym} 1480 1250 0 0 {name=l120 lab=enable_b}
C {lab_pin.sym} 1520 1280 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1520 1250 0 1 {name=l122 lab=VSS}
T {buffered enable for the gates below} 1440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1250 0 0 {name=MOP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 1220 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1980 1250 0 0 {name=l124 lab=enable_b}
C {lab_pin.sym} 2020 1280 0 1 {name=l125 lab=son_mid}
C {lab_pin.sym} 2020 1250 0 1 {name=l126 lab=VDD}
T {son: NOR of SEB and enable_b} 1940 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1250 0 0 {name=MOP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2520 1220 0 1 {name=l127 lab=son_mid}
C {lab_pin.sym} 2480 1250 0 0 {name=l128 lab=SEB}
C {lab_pin.sym} 2520 1280 0 1 {name=l129 lab=son}
C {lab_pin.sym} 2520 1250 0 1 {name=l130 lab=VDD}
T {SEB on the output side} 2440 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MON1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1470 0 1 {name=l131 lab=son}
C {lab_pin.sym} -20 1500 0 0 {name=l132 lab=SEB}
C {lab_pin.sym} 20 1530 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l134 lab=VSS}
T {son low at once when SE falls} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=MON2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 1470 0 1 {name=l135 lab=son}
C {lab_pin.sym} 480 1500 0 0 {name=l136 lab=enable_b}
C {lab_pin.sym} 520 1530 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 520 1500 0 1 {name=l138 lab=VSS}
T {son low at once when enable falls} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1500 0 0 {name=CSM model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l139 lab=son_mid}
C {lab_pin.sym} 1000 1530 0 0 {name=l140 lab=VDD}
T {about 3.5 fF on each stack node of the control gates, which float when both devices are off; without it a gate edge kicked them 0.19 V past the rail} 940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1500 0 0 {name=CSON model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l141 lab=son}
C {lab_pin.sym} 1500 1530 0 0 {name=l142 lab=VSS}
T {about 6 fF: holds son when SB jumps under M5} 1440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MHP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 1470 0 1 {name=l143 lab=early_high}
C {lab_pin.sym} 1980 1500 0 0 {name=l144 lab=son}
C {lab_pin.sym} 2020 1530 0 1 {name=l145 lab=hold_early}
C {lab_pin.sym} 2020 1500 0 1 {name=l146 lab=VDD}
T {hold_early = NAND(son, enable_i): falls only after son has opened M5, so M9 holds SB while SG rises} 1940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1500 0 0 {name=MHP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2520 1470 0 1 {name=l147 lab=early_high}
C {lab_pin.sym} 2480 1500 0 0 {name=l148 lab=enable_i}
C {lab_pin.sym} 2520 1530 0 1 {name=l149 lab=hold_early}
C {lab_pin.sym} 2520 1500 0 1 {name=l150 lab=VDD}
T {see MHP1} 2440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MHN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1720 0 1 {name=l151 lab=hold_early}
C {lab_pin.sym} -20 1750 0 0 {name=l152 lab=son}
C {lab_pin.sym} 20 1780 0 1 {name=l153 lab=early_mid}
C {lab_pin.sym} 20 1750 0 1 {name=l154 lab=VSS}
T {hold_early falls late} -60 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1750 0 0 {name=MHN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 1720 0 1 {name=l155 lab=early_mid}
C {lab_pin.sym} 480 1750 0 0 {name=l156 lab=enable_i}
C {lab_pin.sym} 520 1780 0 1 {name=l157 lab=early_low}
C {lab_pin.sym} 520 1750 0 1 {name=l158 lab=VSS}
T {see MHN1} 440 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1750 0 0 {name=CEM model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1720 0 0 {name=l159 lab=early_mid}
C {lab_pin.sym} 1000 1780 0 0 {name=l160 lab=VSS}
T {see CSM} 940 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1750 0 0 {name=MHR l=4.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 1720 0 1 {name=l161 lab=early_low}
C {lab_pin.sym} 1480 1750 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 1520 1780 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1520 1750 0 1 {name=l164 lab=VSS}
T {long, static gate: hold_early falls over a few ns, so M9 still holds SB while SG rises. 0.3 um wide for its channel capacitance, which holds early_low against the MHN2 gate edge (47 mV under VSS at 0.15 um)} 1440 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1750 0 0 {name=CHE model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1720 0 0 {name=l165 lab=hold_early}
C {lab_pin.sym} 2000 1780 0 0 {name=l166 lab=VSS}
T {about 12 fF, sets the M9 edges with MHR and MHRP. At 9 fF hold_early fell sooner, and SB dipped 41 mV under VSS at slow as M5 opened} 1940 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1750 0 0 {name=MLR l=2.0u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2520 1720 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 2480 1750 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 2520 1780 0 1 {name=l169 lab=late_high}
C {lab_pin.sym} 2520 1750 0 1 {name=l170 lab=VDD}
T {long, static gate: hold_late rises after hold_early, so M4 pulls SG down only once SB has brought it below VDD. 0.3 um wide for its channel capacitance, which holds late_high against the MLP1 gate edge (43 mV over VDD at 0.15 um)} 2440 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MLP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1970 0 1 {name=l171 lab=late_high}
C {lab_pin.sym} -20 2000 0 0 {name=l172 lab=SE}
C {lab_pin.sym} 20 2030 0 1 {name=l173 lab=hold_late}
C {lab_pin.sym} 20 2000 0 1 {name=l174 lab=VDD}
T {hold_late rises late} -60 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2000 0 0 {name=MLP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 1970 0 1 {name=l175 lab=late_high}
C {lab_pin.sym} 480 2000 0 0 {name=l176 lab=enable_i}
C {lab_pin.sym} 520 2030 0 1 {name=l177 lab=hold_late}
C {lab_pin.sym} 520 2000 0 1 {name=l178 lab=VDD}
T {see MLP1} 440 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=MLN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 1970 0 1 {name=l179 lab=hold_late}
C {lab_pin.sym} 980 2000 0 0 {name=l180 lab=SE}
C {lab_pin.sym} 1020 2030 0 1 {name=l181 lab=late_mid}
C {lab_pin.sym} 1020 2000 0 1 {name=l182 lab=VSS}
T {hold_late falls at once, M4 off before the boost} 940 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MLN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 1970 0 1 {name=l183 lab=late_mid}
C {lab_pin.sym} 1480 2000 0 0 {name=l184 lab=enable_i}
C {lab_pin.sym} 1520 2030 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1520 2000 0 1 {name=l186 lab=VSS}
T {see MLN1} 1440 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2000 0 0 {name=CLM model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 0 {name=l187 lab=late_mid}
C {lab_pin.sym} 2000 2030 0 0 {name=l188 lab=VSS}
T {see CSM} 1940 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 2000 0 0 {name=CHL model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 1970 0 0 {name=l189 lab=hold_late}
C {lab_pin.sym} 2500 2030 0 0 {name=l190 lab=VSS}
T {about 12 fF, sets the M4 delay with MLR} 2440 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1500 0 0 {name=MHRP l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3020 1470 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 2980 1500 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 3020 1530 0 1 {name=l303 lab=early_high}
C {lab_pin.sym} 3020 1500 0 1 {name=l304 lab=VDD}
T {1 um long, static gate: hold_early rises over a few ns, so SB falls slowly enough for SG to follow it through M6 when the settle path opens} 2940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=CSA model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=lw1 lab=stack_a}
C {lab_pin.sym} 0 2530 0 0 {name=lw2 lab=VSS}
T {wire load of stack_a, as extracted from the drawn core. It takes the overlap charge of MS1 and MS2 when SG falls: without it the node fell 0.63 V, to below VSS, at slow} -60 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2500 0 0 {name=CSB model=cparasitic C=1.8f spiceprefix=X}
C {lab_pin.sym} 500 2470 0 0 {name=lw3 lab=stack_b}
C {lab_pin.sym} 500 2530 0 0 {name=lw4 lab=VSS}
T {wire load of stack_b, as extracted} 440 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2500 0 0 {name=CHA model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 1000 2470 0 0 {name=lw5 lab=help_a}
C {lab_pin.sym} 1000 2530 0 0 {name=lw6 lab=VSS}
T {wire load of help_a, as extracted} 940 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2500 0 0 {name=CHB model=cparasitic C=2.3f spiceprefix=X}
C {lab_pin.sym} 1500 2470 0 0 {name=lw7 lab=help_b}
C {lab_pin.sym} 1500 2530 0 0 {name=lw8 lab=VSS}
T {wire load of help_b, as extracted} 1440 2550 0 0 0.2 0.2 {}
