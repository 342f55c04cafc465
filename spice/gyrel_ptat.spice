* Gyrel PTAT pump reference and gain-count span preset
.subckt gyrel_ptat en span_on ibias vpre vdd vss

* enable and span select
* en inverter
N1 en_b en vdd vdd pmos_lvt l=20n nfin=2 asej='2 *1.458e-15 ' adej='2 *1.458e-15 ' psej='2 *54e-9+108e-9 ' pdej='2 *54e-9+108e-9 '
* en inverter
N2 en_b en vss vss nmos_lvt l=20n nfin=2 asej='2 *1.458e-15 ' adej='2 *1.458e-15 ' psej='2 *54e-9+108e-9 ' pdej='2 *54e-9+108e-9 '
* NAND of span_on and en, drives the wide pfet switches
N3 span_b span_on vdd vdd pmos_lvt l=20n nfin=16 asej='16 *1.458e-15 ' adej='16 *1.458e-15 ' psej='16 *54e-9+108e-9 ' pdej='16 *54e-9+108e-9 '
* NAND
N4 span_b en vdd vdd pmos_lvt l=20n nfin=16 asej='16 *1.458e-15 ' adej='16 *1.458e-15 ' psej='16 *54e-9+108e-9 ' pdej='16 *54e-9+108e-9 '
* NAND, series pair
N5 span_b span_on span_mid vss nmos_lvt l=20n nfin=24 asej='24 *1.458e-15 ' adej='24 *1.458e-15 ' psej='24 *54e-9+108e-9 ' pdej='24 *54e-9+108e-9 '
* NAND, series pair
N6 span_mid en vss vss nmos_lvt l=20n nfin=24 asej='24 *1.458e-15 ' adej='24 *1.458e-15 ' psej='24 *54e-9+108e-9 ' pdej='24 *54e-9+108e-9 '
* drives the wide nfet switches
N7 span_en span_b vdd vdd pmos_lvt l=20n nfin=16 asej='16 *1.458e-15 ' adej='16 *1.458e-15 ' psej='16 *54e-9+108e-9 ' pdej='16 *54e-9+108e-9 '
* drives the wide nfet switches
N8 span_en span_b vss vss nmos_lvt l=20n nfin=12 asej='12 *1.458e-15 ' adej='12 *1.458e-15 ' psej='12 *54e-9+108e-9 ' pdej='12 *54e-9+108e-9 '
C1 en_b vss {0.15f*wire_scale}
C2 span_b vss {0.15f*wire_scale}
C3 span_mid vss {0.15f*wire_scale}
C4 span_en vss {0.15f*wire_scale}

* core
* Both nfets run in weak inversion, so I = n VT ln(32) / R1 follows T and 1 / res_scale.
* small nfet at 2I, 32 times the large one's current density
N9 nbias nbias vss vss nmos_rvt l=240n nfin=96 asej='96 *1.458e-15 ' adej='96 *1.458e-15 ' psej='96 *54e-9+108e-9 ' pdej='96 *54e-9+108e-9 '
* large nfet at I, 16 times the fins
N10 pbias nbias nsource vss nmos_rvt l=240n nfin=1536 asej='1536 *1.458e-15 ' adej='1536 *1.458e-15 ' psej='1536 *54e-9+108e-9 ' pdej='1536 *54e-9+108e-9 '
* 5 uA at 125 C
R1 nsource vss {25.9k*res_scale}
* diode at I
N11 pbias pbias pdiode_source vdd pmos_lvt l=120n nfin=128 asej='128 *1.458e-15 ' adej='128 *1.458e-15 ' psej='128 *54e-9+108e-9 ' pdej='128 *54e-9+108e-9 '
* 0.1 V at 125 C, shrinks the share of a pfet offset
R2 core_supply pdiode_source {20k*res_scale}
* copy at 2I into the small nfet
N12 pcopy pbias pcopy_source vdd pmos_lvt l=120n nfin=256 asej='256 *1.458e-15 ' adej='256 *1.458e-15 ' psej='256 *54e-9+108e-9 ' pdej='256 *54e-9+108e-9 '
* brings the copy's drain near the diode's
R3 pcopy nbias {12k*res_scale}
R4 core_supply pcopy_source {10k*res_scale}
C5 nbias vss {0.15f*wire_scale}
C6 pbias vss {0.15f*wire_scale}
C7 nsource vss {0.15f*wire_scale}
C8 pdiode_source vss {0.15f*wire_scale}
C9 pcopy_source vss {0.15f*wire_scale}
C10 pcopy vss {0.15f*wire_scale}

* pump reference output
* output at I
N13 pout pbias pout_source vdd pmos_lvt l=120n nfin=128 asej='128 *1.458e-15 ' adej='128 *1.458e-15 ' psej='128 *54e-9+108e-9 ' pdej='128 *54e-9+108e-9 '
R5 core_supply pout_source {20k*res_scale}
* brings the output's drain near the diode's
R6 pout ibias {28k*res_scale}
C11 pout vss {0.15f*wire_scale}
C12 pout_source vss {0.15f*wire_scale}

* off while en is low
* header, cuts the pfets' leakage
N14 core_supply en_b vdd vdd pmos_rvt l=20n nfin=32 asej='32 *1.458e-15 ' adej='32 *1.458e-15 ' psej='32 *54e-9+108e-9 ' pdej='32 *54e-9+108e-9 '
* damps the header's edge, where core_supply rang from step to step under trap
C13 core_supply vss {20f*cap_scale}
* pull-up, no current
N15 pbias en vdd vdd pmos_lvt l=20n nfin=2 asej='2 *1.458e-15 ' adej='2 *1.458e-15 ' psej='2 *54e-9+108e-9 ' pdej='2 *54e-9+108e-9 '
* pull-down, no current
N16 nbias en_b vss vss nmos_lvt l=20n nfin=2 asej='2 *1.458e-15 ' adej='2 *1.458e-15 ' psej='2 *54e-9+108e-9 ' pdej='2 *54e-9+108e-9 '
* takes the output's leakage off ibias
N17 pout en_b vss vss nmos_rvt l=20n nfin=2 asej='2 *1.458e-15 ' adej='2 *1.458e-15 ' psej='2 *54e-9+108e-9 ' pdej='2 *54e-9+108e-9 '

* start-up
* detect drives the kick directly. A latch or inverters between them stopped ngspice on a timestep
* too small as they switched at every corner at -40 C. Once the core runs, N18 holds detect within a few
* tens of mV of vss and the 1 MOhm draws under 0.75 uA.
* half of the small nfet against 1 MOhm
N18 detect nbias vss vss nmos_rvt l=240n nfin=48 asej='48 *1.458e-15 ' adej='48 *1.458e-15 ' psej='48 *54e-9+108e-9 ' pdej='48 *54e-9+108e-9 '
R7 vdd detect {1meg*res_scale}
* A hard kick overshoots and the core then settles slowly at -40 C, so the kick is limited.
R8 pbias kick_drain {50k*res_scale}
* kick into the pfet gates
N25 kick_drain detect kick_foot vss nmos_rvt l=20n nfin=2 asej='2 *1.458e-15 ' adej='2 *1.458e-15 ' psej='2 *54e-9+108e-9 ' pdej='2 *54e-9+108e-9 '
* no kick while en is low
N26 kick_foot en vss vss nmos_lvt l=20n nfin=2 asej='2 *1.458e-15 ' adej='2 *1.458e-15 ' psej='2 *54e-9+108e-9 ' pdej='2 *54e-9+108e-9 '
C14 detect vss {0.15f*wire_scale}
C18 kick_foot vss {0.15f*wire_scale}

* span chain, on only at span_on
* Its pfets drop only 50 mV on their source resistors, which keeps the output saturated at the
* high preset (0.41 V at ss, 125 C).
* copy of the output
N27 chain_tap pbias chain_tap_source vdd pmos_lvt l=120n nfin=128 asej='128 *1.458e-15 ' adej='128 *1.458e-15 ' psej='128 *54e-9+108e-9 ' pdej='128 *54e-9+108e-9 '
R9 core_supply chain_tap_source {20k*res_scale}
* as the output's drain resistor
R10 chain_tap chain_tap_drain {28k*res_scale}
* switch
N28 chain_tap_drain span_en chain_n vss nmos_lvt l=20n nfin=8 asej='8 *1.458e-15 ' adej='8 *1.458e-15 ' psej='8 *54e-9+108e-9 ' pdej='8 *54e-9+108e-9 '
* nfet diode, 0.1 V on its source resistor
N29 chain_n chain_n chain_n_source vss nmos_lvt l=120n nfin=64 asej='64 *1.458e-15 ' adej='64 *1.458e-15 ' psej='64 *54e-9+108e-9 ' pdej='64 *54e-9+108e-9 '
R11 chain_n_source vss {20k*res_scale}
* 8 times the nfet diode
N30 chain_p chain_n chain_nout_source vss nmos_lvt l=120n nfin=512 asej='512 *1.458e-15 ' adej='512 *1.458e-15 ' psej='512 *54e-9+108e-9 ' pdej='512 *54e-9+108e-9 '
R12 chain_nout_source vss {2.5k*res_scale}
* pfet diode
N31 chain_p chain_p chain_diode_source vdd pmos_lvt l=120n nfin=128 asej='128 *1.458e-15 ' adej='128 *1.458e-15 ' psej='128 *54e-9+108e-9 ' pdej='128 *54e-9+108e-9 '
R13 chain_diode_switch chain_diode_source {1.25k*res_scale}
* switch, in the ratio of the pair
N32 chain_diode_switch span_b vdd vdd pmos_rvt l=20n nfin=40 asej='40 *1.458e-15 ' adej='40 *1.458e-15 ' psej='40 *54e-9+108e-9 ' pdej='40 *54e-9+108e-9 '
* 5.66 times the pfet diode, 0.16 V over the copy divider at 125 C
N33 vpre chain_p chain_out_source vdd pmos_lvt l=120n nfin=724 asej='724 *1.458e-15 ' adej='724 *1.458e-15 ' psej='724 *54e-9+108e-9 ' pdej='724 *54e-9+108e-9 '
R14 chain_out_switch chain_out_source {221*res_scale}
* switch, in the ratio of the pair
N34 chain_out_switch span_b vdd vdd pmos_rvt l=20n nfin=225 asej='225 *1.458e-15 ' adej='225 *1.458e-15 ' psej='225 *54e-9+108e-9 ' pdej='225 *54e-9+108e-9 '
C19 chain_tap vss {0.15f*wire_scale}
C20 chain_tap_drain vss {0.15f*wire_scale}
C21 chain_tap_source vss {0.15f*wire_scale}
C22 chain_n vss {0.15f*wire_scale}
C23 chain_n_source vss {0.15f*wire_scale}
C24 chain_p vss {0.15f*wire_scale}
C25 chain_nout_source vss {0.15f*wire_scale}
C26 chain_diode_source vss {0.15f*wire_scale}
C27 chain_diode_switch vss {0.15f*wire_scale}
C28 chain_out_source vss {0.15f*wire_scale}
C29 chain_out_switch vss {0.15f*wire_scale}

* low divider copy
* Twice the resistance of the bias cell's low divider (902 Ohm over 1095 and 1155 Ohm), so the span
* current sees about 700 Ohm. Wide switches keep their resistance out of the span, and the lower
* resistor is trimmed for the bias cell's low preset within a millivolt, switches included.
* switch, under 1 % of its leg
N35 copy_top span_b vdd vdd pmos_rvt l=20n nfin=800 asej='800 *1.458e-15 ' adej='800 *1.458e-15 ' psej='800 *54e-9+108e-9 ' pdej='800 *54e-9+108e-9 '
R15 copy_top vpre {1804*res_scale}
R16 vpre copy_bottom {1132*res_scale}
* switch, under 1 % of its leg
N36 copy_bottom span_en vss vss nmos_rvt l=20n nfin=600 asej='600 *1.458e-15 ' adej='600 *1.458e-15 ' psej='600 *54e-9+108e-9 ' pdej='600 *54e-9+108e-9 '
C30 copy_top vss {0.15f*wire_scale}
C31 copy_bottom vss {0.15f*wire_scale}
.ends gyrel_ptat
