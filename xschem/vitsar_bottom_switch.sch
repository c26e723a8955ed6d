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
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.510p ad=0.510p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 -30 0 1 {name=lMP1t lab=X}
C {lab_pin.sym} -20 0 0 0 {name=lMP1g lab=ONB}
C {lab_pin.sym} 20 30 0 1 {name=lMP1s lab=VCM}
C {lab_pin.sym} 20 0 0 1 {name=lMP1b lab=well}
T {1.5u/0.3u: main path, well at VCM in track so the 0.5 V drive at ss -40 C has no body effect. 0.3u gives the lowest threshold. Each um of width leaks about 13 pA into an X near 0.1 V at ff 85 C} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN1 l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 -30 0 1 {name=lMN1t lab=X}
C {lab_pin.sym} 480 0 0 0 {name=lMN1g lab=ON}
C {lab_pin.sym} 520 30 0 1 {name=lMN1s lab=mid}
C {lab_pin.sym} 520 0 0 1 {name=lMN1b lab=VSS}
T {0.3u/0.15u: pulls X up from below VCM, where the PMOS has only 0.5 V of drive. Narrow, since it leaks about 80 pA per um into an X near 0.1 V} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN2 l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 -30 0 1 {name=lMN2t lab=mid}
C {lab_pin.sym} 980 0 0 0 {name=lMN2g lab=ON}
C {lab_pin.sym} 1020 30 0 1 {name=lMN2s lab=VCM}
C {lab_pin.sym} 1020 0 0 1 {name=lMN2b lab=VSS}
T {0.3u/0.15u: stacked with MN1 to cut that leakage by about a third} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 -30 0 1 {name=lMPWt lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=lMPWg lab=ON}
C {lab_pin.sym} 1520 30 0 1 {name=lMPWs lab=well}
C {lab_pin.sym} 1520 0 0 1 {name=lMPWb lab=VDD}
T {0.3u/0.13u: well to VDD in hold, so an X up to 1.0 V keeps its junction reverse-biased} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 -30 0 1 {name=lMNWt lab=well}
C {lab_pin.sym} 1980 0 0 0 {name=lMNWg lab=ON}
C {lab_pin.sym} 2020 30 0 1 {name=lMNWs lab=VCM}
C {lab_pin.sym} 2020 0 0 1 {name=lMNWb lab=VSS}
T {0.3u/0.13u: well back to VCM in track. It only moves the well capacitance} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=CWELL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=lCWt lab=well}
C {lab_pin.sym} 2500 30 0 1 {name=lCWb lab=VSS}
T {estimated n-well to substrate capacitance of MP1} 2440 50 0 0 0.2 0.2 {}
