# DEVICES OF ONE SIDE
# group name type w l drain gate source body, as in the schematics; the
# bottom-plate switch nets carry their own names (X, VCM, ON, ONB, mid, well)
set side_devices {
    {switch_well MP1  pmos 1.5  0.3  X             ONB          VCM             well}
    {switch_vdd  MPW  pmos 0.3  0.13 VDD           ON           well            VDD}
    {switch_n    MN1  nmos 0.3  0.15 X             ON           mid             VSS}
    {switch_n    MN2  nmos 0.3  0.15 mid           ON           VCM             VSS}
    {switch_n    MNW  nmos 0.3  0.13 well          ON           VCM             VSS}
    {boot_vdd    M4H  pmos 0.5  0.13 cascode       hold_late    VDD             VDD}
    {boot_vdd    MKP  pmos 0.15 0.13 hold_early    TK           VDD             VDD}
    {boot_vdd    MHR  pmos 0.15 2.0  late_mid      VSS          VDD             VDD}
    {boot_vdd    MHP  pmos 0.15 0.13 hold_late     TK           late_mid        VDD}
    {boot_vdd    MEP  pmos 0.3  0.13 enable_b      enable       VDD             VDD}
    {boot_vdd    MLR  pmos 0.15 4.0  late_enable_mid VSS        VDD             VDD}
    {boot_vdd    MLP  pmos 0.15 0.13 enable_late   enable_b     late_enable_mid VDD}
    {boot_vdd    MDE  pmos 0.15 4.0  bottom        enable_late  pullup_mid      VDD}
    {boot_vdd    MDG  pmos 0.15 0.13 pullup_mid    G            VDD             VDD}
    {boost_y     M6U  pmos 0.15 0.8  m6_gate       G            Y               Y}
    {boost_y     M3   pmos 1.0  0.13 Y             G            VDD             Y}
    {boost_y     M6   pmos 1.0  0.13 G             m6_gate      Y               Y}
    {boot_n      M4C  nmos 1.0  0.13 G             VDD          cascode         VSS}
    {boot_n      M7   nmos 0.5  0.13 m6_gate       G            bottom          VSS}
    {boot_n      M8   nmos 0.3  0.13 VIN           G            bottom          VSS}
    {boot_n      MS9  nmos 4.0  0.13 VIN           G            PL9             VSS}
    {boot_n      MS8  nmos 2.0  0.13 VIN           G            PL8             VSS}
    {boot_n      MS7  nmos 1.0  0.13 VIN           G            PL7             VSS}
    {boot_n      MS6  nmos 0.5  0.13 VIN           G            PL6             VSS}
    {boot_n      MS5  nmos 0.25 0.13 VIN           G            PL5             VSS}
    {boot_n      MS4  nmos 0.15 0.13 VIN           G            PL4             VSS}
    {boot_n      MS3  nmos 0.15 0.13 VIN           G            PL3             VSS}
    {boot_n      MS2  nmos 0.15 0.13 VIN           G            PL2             VSS}
    {boot_n      MS1  nmos 0.15 0.13 VIN           G            PL1             VSS}
    {boot_n      MS0  nmos 0.15 0.13 VIN           G            PL0             VSS}
    {boot_n      MSD  nmos 0.15 0.13 VIN           G            PLD             VSS}
    {boot_n      M5   nmos 0.15 0.4  m6_gate       TK           bottom          VSS}
    {boot_n      M9   nmos 1.0  0.13 bottom        TKB          pulldown_mid    VSS}
    {boot_n      M9K  nmos 2.0  0.13 bottom        hold_early   pulldown_mid    VSS}
    {boot_n      M9E  nmos 4.0  0.13 pulldown_mid  enable_late  VSS             VSS}
    {boot_n      M4   nmos 1.0  0.13 cascode       hold_late    VSS             VSS}
    {boot_n      MKN  nmos 0.15 0.13 hold_early    TK           early_mid       VSS}
    {boot_n      MKR  nmos 0.15 2.0  early_mid     VDD          VSS             VSS}
    {boot_n      MHN  nmos 0.15 0.13 hold_late     TK           VSS             VSS}
    {boot_n      MEN  nmos 0.15 0.13 enable_b      enable       VSS             VSS}
    {boot_n      MLN  nmos 0.15 0.13 enable_late   enable_b     VSS             VSS}
}

# name w l top bottom
set side_caps {
    {CB  10.0 10.0 Y          bottom}
    {CM6  2.5  2.5 m6_gate    Y}
    {CHE  3.0  3.0 hold_early VSS}
    {CHL  2.0  2.0 hold_late  VSS}
    {CPU  3.0  3.0 pullup_mid VDD}
}

# nets shared by the two sides run to the axis
set edge_nets {VDD VSS VCM enable}

# PORTS
# pin, net, channel; @ stands for the side
set side_ports {
    VIN@ VIN top   TK@ TK bottom   TKB@ TKB bottom
    X@ X top   ON@ ON bottom   ONB@ ONB bottom
}
set shared_ports {VDD top VSS top VCM top enable bottom}
