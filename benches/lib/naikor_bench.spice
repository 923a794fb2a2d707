* bench-side models: mixer input, tester, board and bias source

* mixer input: 300 fF cmim to vss beside 2 kohm rppd behind 5 pF cmim
.subckt mixer_load in vss
xcin in vss cap_cmim w=14.1e-6 l=14.1e-6 m=1
xcac in mid cap_cmim w=57.7e-6 l=57.7e-6 m=1
* 2 kohm: 70e-6/w + 260 l/(w + 6 nm) at w = 1 um
xrin mid vss vss rppd w=1e-6 l=7.48e-6 m=1 b=0
.ends mixer_load

* production tester's DC meter on test_pin
.subckt tester pin vss
ctest pin vss 50p
rtest pin vss 10meg
.ends tester

* chip bias generator: 10 uA drawn out of iref by a cascoded NMOS mirror off an
* ideal reference, so that the pin stops near vss when the IP cuts it in power-down.
* The cascode holds the mirror's drain at its diode's voltage, since a lone long
* device in weak inversion still moved 3 % for 0.1 V at the pin and the IP's pin
* moves that much with corner and with the power-down switch
.subckt iref_source iref vss
iref vss cascode_gate dc 10u
* 20/5 um: long for output resistance, wide enough that the stack fits under 0.4 V at the pin
xcascodediode cascode_gate cascode_gate mirror_gate vss sg13_lv_nmos w=20u l=5u ng=1 m=1
xdiode mirror_gate mirror_gate vss vss sg13_lv_nmos w=20u l=5u ng=1 m=1
* output pair, 1:1 copies of the diodes
xcascode iref cascode_gate mirror_drain vss sg13_lv_nmos w=20u l=5u ng=1 m=1
xout mirror_drain mirror_gate vss vss sg13_lv_nmos w=20u l=5u ng=1 m=1
rref iref vss 10meg
cref iref vss 1p
.ends iref_source

* register bit through a kit inverter, so the IP sees a real edge and source
* impedance; the control node is the inverter's input, at the opposite level
.subckt register_bit out ctl vdd vss
xinv out ctl vdd vss sg13g2_inv_1
.ends register_bit
