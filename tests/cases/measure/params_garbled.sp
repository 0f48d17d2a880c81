mixer_hd3 parameters with an expression for kbb
.param fclk=25.6e6 nclk=2048 nskip=16 kbb={2+3}
.param vfs=1.25 rseries=12.5k
vgp outp 0 1.0
.end
