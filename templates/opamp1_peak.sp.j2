opamp1_peak: ifsdm_opamp1 in its integrator with ifsdm_mixer, a return-to-zero DAC and a first-order loop, written by jolif from templates/opamp1_peak.sp.j2
.param fclk={{ fclk }} nclk={{ nclk }} nskip={{ nskip }} kfirst={{ kfirst }} ksecond={{ ksecond }}
.param vtone={{ vtone }} rseries={{ rseries }} vcmref={{ vcm }} margin={{ margin }}

* supplies and references
vsup vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {{ vcm }}
vrefp refp 0 {{ refp }}
vrefn refn 0 {{ refn }}
iref ibias 0 {{ ibias }}

* two IF tones and the ideal LO
vip inp inp2 sin({{ vcm }} {{ amplitude }} {{ fif_first }})
vip2 inp2 0 sin(0 {{ amplitude }} {{ fif_second }})
vin inn inn2 sin({{ vcm }} {{ minus_amplitude }} {{ fif_first }})
vin2 inn2 0 sin(0 {{ minus_amplitude }} {{ fif_second }})
vlop lop 0 pulse(0 {vdd} {{ lo_delay }} {{ edge }} {{ edge }} {{ lo_high }} {{ lo_period }})
vlon lon 0 pulse(0 {vdd} {{ lo_delay_n }} {{ edge }} {{ edge }} {{ lo_high }} {{ lo_period }})
xmix inp inn lop lon mixp mixn vss ifsdm_mixer

* summing nodes: outp follows inp, so mixer outp and the capacitor from outp meet at inn
vmixp mixp sumn 0
vmixn mixn sump 0
xop sump sumn oup oun vcm ibias vdd vss ifsdm_opamp1
voutp oup outp 0
voutn oun outn 0
vcapn sumn capn 0
vcapp sump capp 0
xcin capn outp sky130_fd_pr__cap_mim_m3_1 w={{ cint_side }} l={{ cint_side }}
xcip capp outn sky130_fd_pr__cap_mim_m3_1 w={{ cint_side }} l={{ cint_side }}

* next stage
rnextp outp vcm {{ rnext }}
rnextn outn vcm {{ rnext }}
cloadp outp 0 {{ cload }}
cloadn outn 0 {{ cload }}

* clock, DAC window and the sampled comparator
vclk clk 0 pulse(0 1 0 {{ edge }} {{ edge }} {{ clock_high }} {{ period }})
vrz rz 0 pulse(0 1 {{ window_delay }} {{ dac_edge }} {{ dac_edge }} {{ window_high }} {{ period }})
bcmp cmp 0 v=v(outp)-v(outn)
aclock [clk] [dclk] clockbridge
.model clockbridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay={{ logic_delay }} fall_delay={{ logic_delay }})
acompare [cmp] [dcmp] comparator
.model comparator adc_bridge(in_low=0 in_high=0 rise_delay={{ logic_delay }} fall_delay={{ logic_delay }})
alatch dcmp dclk null null dq dqb latch
.model latch d_dff(clk_delay={{ logic_delay }} ic=0)
adriver [dq dqb] [q qb] driver
.model driver dac_bridge(out_low=0 out_high=1 t_rise={{ dac_edge }} t_fall={{ dac_edge }})

* return-to-zero DAC, ideal switches
bhigh dhigh 0 v=v(q)*v(rz)
blow dlow 0 v=v(qb)*v(rz)
bzero dzero 0 v=1-v(rz)
aupn dhigh (dn refp) dacswitch
adnn dlow (dn refn) dacswitch
azn dzero (dn vcm) dacswitch
aupp dlow (dp refp) dacswitch
adnp dhigh (dp refn) dacswitch
azp dzero (dp vcm) dacswitch
.model dacswitch aswitch(cntl_off=0.1 cntl_on=0.9 r_off=1e12 r_on={{ switch_on }} log=true)
vdacn dn dn2 0
vdacp dp dp2 0
rdacn dn2 sumn {{ rdac }}
rdacp dp2 sump {{ rdac }}

.options reltol={{ reltol }} abstol=1e-12 method=trap
.control
save v(outp) v(outn) v(q) vmixp#branch vmixn#branch vdacn#branch vdacp#branch vcapn#branch vcapp#branch voutp#branch voutn#branch
{%- for name in branches %} @m.xop.{{ name }}[id]{% endfor %}
set filetype=ascii
tran {{ step }} {{ stop }} 0 {{ max_step }}
let imix = i(vmixp) - i(vmixn)
let idac = i(vdacn) - i(vdacp)
let icap = i(vcapn) - i(vcapp)
write peak.raw v(outp) v(outn) v(q) imix idac icap i(voutp) i(voutn){% for name in branches %} @m.xop.{{ name }}[id]{% endfor %}
.endc
.end
