mixer_hd3 parameters as signoff copies them
.param vdd=3.0
.param vfs=1.25 rseries=12.5k
vgp outp 0 1.0
.PARAM fclk = 25.6meg nclk=2048 ; clock and record length
+ nskip=16
.param kbb=5 $ baseband bin
.control
tran 0.1n 81u
.endc
.param vdd=3.0
.param kbb=5
.end
