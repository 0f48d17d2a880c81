ifsdm_proxy: timing proxy of the ifsdm top at schematic level, written by jolif from templates/proxy.sp.j2
{{ models }}
{{ cells }}
* opamps 2 and 3, smaller copies of opamp 1
{%- for opamp in opamps %}
.subckt {{ opamp.name }} inp inn outp outn vcm ibias vdd vss
{%- for device in opamp.devices %}
{{ device.name }} {{ device.nodes | join(" ") }} {{ device.model }} {{ device.params }}
{%- endfor %}
.ends {{ opamp.name }}
{%- endfor %}
{%- if bias_block %}

* reference currents of opamps 2 and 3
.subckt ifsdm_bias ibias ref2 ref3 vdd vss
xmp nb ibias vdd vdd {{ pfet }} {{ mos.bias_source }}
xmd nb nb vss vss {{ nfet }} {{ mos.bias_mirror }}
xm2 ref2 nb vss vss {{ nfet }} {{ mos.bias_mirror }}
xm3 ref3 nb vss vss {{ nfet }} {{ mos.bias_mirror }}
.ends ifsdm_bias
{%- endif %}
{%- for name, value in plain.items() %}
.subckt ifsdm_plain_{{ name }} r0 r1 sub
rbody r0 r1 {{ value }}
.ends ifsdm_plain_{{ name }}
{%- endfor %}

* limiters across C2 and C3
* the diode from each virtual ground clamps its output as it falls, so one device a side
* bounds the differential state in both directions
.subckt ifsdm_limiter2 gp gn outp outn vss
xmp gp gp outp vss {{ nfet }} {{ mos.limiter2 }}
xmn gn gn outn vss {{ nfet }} {{ mos.limiter2 }}
.ends ifsdm_limiter2
.subckt ifsdm_limiter3 gp gn outp outn vss
xmp gp gp outp vss {{ nfet }} {{ mos.limiter3 }}
xmn gn gn outn vss {{ nfet }} {{ mos.limiter3 }}
.ends ifsdm_limiter3

* logic gates
.subckt ifsdm_inv a y vdd vss
xmn y a vss vss {{ nfet }} {{ mos.inv_n }}
xmp y a vdd vdd {{ pfet }} {{ mos.inv_p }}
.ends ifsdm_inv
.subckt ifsdm_buf a y vdd vss
xmn y a vss vss {{ nfet }} {{ mos.buf_n }}
xmp y a vdd vdd {{ pfet }} {{ mos.buf_p }}
.ends ifsdm_buf
.subckt ifsdm_nand2 a b y vdd vss
xmn1 y a mid vss {{ nfet }} {{ mos.nand_n }}
xmn2 mid b vss vss {{ nfet }} {{ mos.nand_n }}
xmp1 y a vdd vdd {{ pfet }} {{ mos.nand_p }}
xmp2 y b vdd vdd {{ pfet }} {{ mos.nand_p }}
.ends ifsdm_nand2
.subckt ifsdm_nor2 a b y vdd vss
xmn1 y a vss vss {{ nfet }} {{ mos.nor_n }}
xmn2 y b vss vss {{ nfet }} {{ mos.nor_n }}
xmp1 y a mid vdd {{ pfet }} {{ mos.nor_p }}
xmp2 mid b vdd vdd {{ pfet }} {{ mos.nor_p }}
.ends ifsdm_nor2

* summing network
* the far plates stay on the integrator outputs until the comparator has decided, so it
* samples a driven node. Both plates of every capacitor are then held at vcm until the
* comparator resets on the falling clock edge.
.subckt ifsdm_summing o1p o1n o2p o2n o3p o3n yp yn sp sn vcm vdd vss
xdecided sp sn join vdd vss ifsdm_nor2
xhold join hold vdd vss ifsdm_buf
{%- for cap in summing %}
{{ cap.name }} {{ cap.near }} {{ cap.far }} {{ mim }} w={{ cap.w }} l={{ cap.l }}
xk{{ cap.far }} {{ cap.far }} join {{ cap.output }} vss {{ nfet }} {{ mos.switch }}
xh{{ cap.far }} {{ cap.far }} hold vcm vss {{ nfet }} {{ mos.switch }}
{%- endfor %}
xhyp yp hold vcm vss {{ nfet }} {{ mos.switch }}
xhyn yn hold vcm vss {{ nfet }} {{ mos.switch }}
.ends ifsdm_summing

* clocked comparator
* outputs and inner nodes are held low while clk is low, and one output rises after the rising
* edge, on the side of the lower input. The pfet pair decides at any level the summing nodes
* start from, so the precharge that waits for a decision cannot stall.
.subckt ifsdm_comparator inp inn clk outp outn vdd vss
xclock clk clkb vdd vss ifsdm_inv
xtail tail clkb vdd vdd {{ pfet }} {{ mos.tail }}
xm1 a inp tail vdd {{ pfet }} {{ mos.input }}
xm2 b inn tail vdd {{ pfet }} {{ mos.input }}
xm3 outp outn a vdd {{ pfet }} {{ mos.cross_p }}
xm4 outn outp b vdd {{ pfet }} {{ mos.cross_p }}
xm5 outp outn vss vss {{ nfet }} {{ mos.cross_n }}
xm6 outn outp vss vss {{ nfet }} {{ mos.cross_n }}
xm7 outp clkb vss vss {{ nfet }} {{ mos.reset }}
xm8 outn clkb vss vss {{ nfet }} {{ mos.reset }}
xm9 a clkb vss vss {{ nfet }} {{ mos.reset }}
xm10 b clkb vss vss {{ nfet }} {{ mos.reset }}
.ends ifsdm_comparator

* set-reset latch, q high for a lower comparator inp
* each comparator output drives the pfet whose source is at vdd, so its load does not follow
* the latch's state and the comparator keeps no memory of the last decision
.subckt ifsdm_latch s r q qb vdd vss
xset qb r q vdd vss ifsdm_nor2
xreset q s qb vdd vss ifsdm_nor2
.ends ifsdm_latch

* return-to-zero DAC, dp at refp and dn at refn for q high while clk is low
* the refp switches are pfet pairs in series, gated by clk and by the data, so they need no
* inverted signal
.subckt ifsdm_dac q qb clk refp refn vcm dp dn vdd vss
xhigh qb clk high vdd vss ifsdm_nor2
xlow q clk low vdd vss ifsdm_nor2
xpp1 dp qb pp vdd {{ pfet }} {{ mos.ref_p }}
xpp2 pp clk refp vdd {{ pfet }} {{ mos.ref_p }}
xpn1 dn q pn vdd {{ pfet }} {{ mos.ref_p }}
xpn2 pn clk refp vdd {{ pfet }} {{ mos.ref_p }}
xnp dp low refn vss {{ nfet }} {{ mos.ref_n }}
xnn dn high refn vss {{ nfet }} {{ mos.ref_n }}
xzp dp clk vcm vss {{ nfet }} {{ mos.ref_n }}
xzn dn clk vcm vss {{ nfet }} {{ mos.ref_n }}
.ends ifsdm_dac

* LO driver of section 4.4.5 of the book
* each NAND output reaches the other NAND through its output buffer and one inverter, so lop
* and lon never overlap
.subckt ifsdm_lo_driver lo lop lon vdd vss
xinv lo lob vdd vss ifsdm_inv
xnandp lo backn xp vdd vss ifsdm_nand2
xnandn lob backp xn vdd vss ifsdm_nand2
xbufp xp lop vdd vss ifsdm_buf
xbufn xn lon vdd vss ifsdm_buf
xdelayp lop backp vdd vss ifsdm_inv
xdelayn lon backn vdd vss ifsdm_inv
.ends ifsdm_lo_driver

* supplies and references
vsup vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {{ vcm }}
vrefp refp 0 {{ refp }}
vrefn refn 0 {{ refn }}
iref ibias 0 {{ ibias }}

* IF input, {{ level_dbfs }} dBFS on bin {{ tone_bin }} of {{ record }} clocks above the LO
vip {{ "inp" if behind else "ips" }} 0 sin({{ vcm }} {{ amplitude }} {{ fif }})
vin inn 0 sin({{ vcm }} {{ minus_amplitude }} {{ fif }})

* noise, one source for each noisy pair, in series with one arm, drawn from the seed of .options
vnin {{ "mxp g1p" if behind else "inp ips" }} dc 0 {% if noise %}trrandom(2 {{ noise_step }} {{ noise_delay }} {{ sigmas.input }} 0){% endif %}
vndac dps dp dc 0 {% if noise %}trrandom(2 {{ noise_step }} {{ noise_delay }} {{ sigmas.dac }} 0){% endif %}
vnop g1q g1n dc 0 {% if noise %}trrandom(2 {{ noise_step }} {{ noise_delay }} {{ sigmas.opamp1 }} 0){% endif %}

* jittered clocks, {{ sigma_ps }} ps rms on every edge
{{ clk }}{{ lo }}

* LO driver and mixer
xlo lo lop lon vdd vss ifsdm_lo_driver
xmix inp inn lop lon {{ "mxp" if behind else "g1p" }} g1n vss ifsdm_mixer

* first integrator, where outp of opamp 1 follows its inp
xrdp dps g1p vss {{ body.rdac }}
xrdn dn g1n vss {{ body.rdac }}
xc1p g1p o1p {{ mim }} w={{ c.c1.w }} l={{ c.c1.l }}
xc1n g1n o1n {{ mim }} w={{ c.c1.w }} l={{ c.c1.l }}
xop1 g1q g1p o1p o1n vcm ibias vdd vss ifsdm_opamp1

* second integrator, with the resonator from the third output crossed
xr2p o1p g2p vss {{ body.r2 }}
xr2n o1n g2n vss {{ body.r2 }}
xrrp o3n g2p vss {{ body.rres }}
xrrn o3p g2n vss {{ body.rres }}
xc2p g2p o2p {{ mim }} w={{ c.c2.w }} l={{ c.c2.l }}
xc2n g2n o2n {{ mim }} w={{ c.c2.w }} l={{ c.c2.l }}
xop2 g2n g2p o2p o2n vcm {{ references[0] }} vdd vss ifsdm_opamp2
xlim2 g2p g2n o2p o2n vss ifsdm_limiter2

* third integrator
xr3p o2p g3p vss {{ body.r3 }}
xr3n o2n g3n vss {{ body.r3 }}
xc3p g3p o3p {{ mim }} w={{ c.c3.w }} l={{ c.c3.l }}
xc3n g3n o3n {{ mim }} w={{ c.c3.w }} l={{ c.c3.l }}
xop3 g3n g3p o3p o3n vcm {{ references[1] }} vdd vss ifsdm_opamp3
xlim3 g3p g3n o3p o3n vss ifsdm_limiter3

* summing network, comparator, latch and DAC, with the bit high for yn above yp
xsum o1p o1n o2p o2n o3p o3n yp yn sp sn vcm vdd vss ifsdm_summing
xcmp yp yn clk sp sn vdd vss ifsdm_comparator
xlatch sp sn out outb vdd vss ifsdm_latch
xdac out outb clk refp refn vcm dp dn vdd vss ifsdm_dac
{% if bias_block %}xbias ibias ref2 ref3 vdd vss ifsdm_bias
{% endif %}
* the operating point holds every integrator output at vcm, because the integrators have no
* DC path and ngspice could otherwise settle them anywhere
.ic{% for node in integrators %} v({{ node }})={{ vcm }}{% endfor %}

.options {{ options }}
.control
save {{ saved | join(" ") }}
tran {{ step }} {{ stop }} 0 {{ max_step }}
rusage trantime tranpoints traniter accept rejected
set filetype=ascii
write proxy.raw {{ saved | join(" ") }}
.endc
.end
