mixer_hd3 parameters with a fractional clock count
.param fclk=25.6e6 nclk=2048.5 nskip=16 kbb=5
.param vfs=1.25 rseries=12.5k
vgp outp 0 1.0
.end
