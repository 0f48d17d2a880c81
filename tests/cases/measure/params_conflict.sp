mixer_hd3 parameters with fclk set twice
.param fclk=25.6e6 nclk=2048 nskip=16 kbb=5
.param vfs=1.25 rseries=12.5k
vgp outp 0 1.0
.param fclk=12.8e6
.end
