mixer_im3: ifsdm_mixer IM3 of two tones through an ideal LO and an ideal virtual ground, written by jolif from templates/mixer_im3.sp.j2
.param fclk={{ fclk }} nclk={{ nclk }} nskip={{ nskip }} kfirst={{ kfirst }} ksecond={{ ksecond }}
vss vss 0 0
vip inp inp2 sin({{ vcm }} {{ amplitude }} {{ fif_first }})
vip2 inp2 0 sin(0 {{ amplitude }} {{ fif_second }})
vin inn inn2 sin({{ vcm }} {{ minus_amplitude }} {{ fif_first }})
vin2 inn2 0 sin(0 {{ minus_amplitude }} {{ fif_second }})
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
write im3.raw idiff
.endc
.end
