mixer_hd3: ifsdm_mixer HD3 through an ideal LO and an ideal virtual ground, written by jolif build from templates/mixer_hd3.sp.j2
.param fclk={{ fclk }} nclk={{ nclk }} nskip={{ nskip }} kbb={{ kbb }}
.param vfs={{ vfs }} rseries={{ rseries }}
vss vss 0 0
vip inp 0 sin({{ vcm }} {{ amplitude }} {{ fif }})
vin inn 0 sin({{ vcm }} {{ minus_amplitude }} {{ fif }})
vlop lop 0 pulse(0 {vdd} {{ lo_delay }} {{ edge }} {{ edge }} {{ lo_high }} {{ lo_period }})
vlon lon 0 pulse(0 {vdd} {{ lo_delay_n }} {{ edge }} {{ edge }} {{ lo_high }} {{ lo_period }})
vgp outp 0 {{ vcm }}
vgn outn 0 {{ vcm }}
xdut inp inn lop lon outp outn vss ifsdm_mixer
.options reltol=1e-6 abstol=1e-14 method=trap
.control
tran {{ step }} {{ stop }} 0 {{ max_step }}
set filetype=ascii
let idiff = i(vgp) - i(vgn)
write hd3.raw idiff
.endc
.end
