# BOOTSTRAPPED SWITCH
# name type w l drain gate source body, as in xschem/vitsar_bootstrap.sch
set bootstrap_devices {
    {M3   pmos 1.0  0.13 Y             G            VDD             Y}
    {M6   pmos 1.0  0.13 G             m6_gate      Y               Y}
    {M6U  pmos 0.15 0.8  m6_gate       G            Y               Y}
    {M4H  pmos 0.5  0.13 cascode       hold_late    VDD             VDD}
    {MKP  pmos 0.15 0.13 hold_early    TK           VDD             VDD}
    {MHR  pmos 0.15 2.0  late_mid      VSS          VDD             VDD}
    {MHP  pmos 0.15 0.13 hold_late     TK           late_mid        VDD}
    {MEP  pmos 0.3  0.13 enable_b      enable       VDD             VDD}
    {MLR  pmos 0.15 4.0  late_enable_mid VSS        VDD             VDD}
    {MLP  pmos 0.15 0.13 enable_late   enable_b     late_enable_mid VDD}
    {MDG  pmos 0.15 0.13 pullup_mid    G            VDD             VDD}
    {MDE  pmos 0.15 4.0  bottom        enable_late  pullup_mid      VDD}
    {M5   nmos 0.15 0.4  m6_gate       TK           bottom          VSS}
    {M7   nmos 0.5  0.13 m6_gate       G            bottom          VSS}
    {M8   nmos 0.3  0.13 VIN           G            bottom          VSS}
    {M9   nmos 1.0  0.13 bottom        TKB          pulldown_mid    VSS}
    {M9K  nmos 2.0  0.13 bottom        hold_early   pulldown_mid    VSS}
    {M9E  nmos 4.0  0.13 pulldown_mid  enable_late  VSS             VSS}
    {M4C  nmos 1.0  0.13 G             VDD          cascode         VSS}
    {M4   nmos 1.0  0.13 cascode       hold_late    VSS             VSS}
    {MKN  nmos 0.15 0.13 hold_early    TK           early_mid       VSS}
    {MKR  nmos 0.15 2.0  early_mid     VDD          VSS             VSS}
    {MHN  nmos 0.15 0.13 hold_late     TK           VSS             VSS}
    {MEN  nmos 0.15 0.13 enable_b      enable       VSS             VSS}
    {MLN  nmos 0.15 0.13 enable_late   enable_b     VSS             VSS}
    {MS9  nmos 4.0  0.13 VIN           G            PL9             VSS}
    {MS8  nmos 2.0  0.13 VIN           G            PL8             VSS}
    {MS7  nmos 1.0  0.13 VIN           G            PL7             VSS}
    {MS6  nmos 0.5  0.13 VIN           G            PL6             VSS}
    {MS5  nmos 0.25 0.13 VIN           G            PL5             VSS}
    {MS4  nmos 0.15 0.13 VIN           G            PL4             VSS}
    {MS3  nmos 0.15 0.13 VIN           G            PL3             VSS}
    {MS2  nmos 0.15 0.13 VIN           G            PL2             VSS}
    {MS1  nmos 0.15 0.13 VIN           G            PL1             VSS}
    {MS0  nmos 0.15 0.13 VIN           G            PL0             VSS}
    {MSD  nmos 0.15 0.13 VIN           G            PLD             VSS}
}

# name w l top bottom
set bootstrap_caps {
    {CB  10.0 10.0 Y          bottom}
    {CM6  2.5  2.5 m6_gate    Y}
    {CHE  3.0  3.0 hold_early VSS}
    {CHL  2.0  2.0 hold_late  VSS}
    {CPU  3.0  3.0 pullup_mid VDD}
}

# BOTTOM-PLATE SWITCH
set bottom_switch_devices {
    {MP1  pmos 1.5  0.3  X    ONB  VCM  well}
    {MPW  pmos 0.3  0.13 VDD  ON   well VDD}
    {MN1  nmos 0.3  0.15 X    ON   mid  VSS}
    {MN2  nmos 0.3  0.15 mid  ON   VCM  VSS}
    {MNW  nmos 0.3  0.13 well ON   VCM  VSS}
}
set bottom_switch_caps {}
set bottom_switch_edge {VCM VDD VSS}

# top-cell pin, net in the half cell, channel; @ is the side
set switch_ports {X@ X top ON@ ON bottom ONB@ ONB bottom}

# net, channel, strap positions on the axis
set axis_straps {VSS top {0} VDD top {-0.8 0.8}}
