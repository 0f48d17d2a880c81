ideal commutating mixer with a cubic input conductance
.param fclk=25.6e6 nclk=128 nskip=4 kbb=5
.param fif={fclk/2 + kbb*fclk/nclk}

* 1 mS of linear conductance, each side swinging 0.5 V
.param vfs=1.0 rseries=1k
vip inp 0 sin(0 0.5 {fif})
vin inn 0 sin(0 -0.5 {fif})

* the cube is written as a product because ngspice evaluates x^3 as |x|^3
bp inp ap i = 1e-3*(v(inp,ap) + 0.04*v(inp,ap)*v(inp,ap)*v(inp,ap))
bn inn an i = 1e-3*(v(inn,an) + 0.04*v(inn,an)*v(inn,an)*v(inn,an))
rlp ap 0 1g
rln an 0 1g

* lo edges centred on the clock edges
vlop lop 0 pulse(1 0 {1/fclk - 0.05n} 0.1n 0.1n {1/fclk - 0.1n} {2/fclk})
vlon lon 0 pulse(0 1 {1/fclk - 0.05n} 0.1n 0.1n {1/fclk - 0.1n} {2/fclk})
s1 ap outp lop 0 sw
s2 ap outn lon 0 sw
s3 an outn lop 0 sw
s4 an outp lon 0 sw
.model sw sw(vt=0.5 vh=0 ron=1e-3 roff=1e9)
vgp outp 0 0
vgn outn 0 0

.options reltol=1e-5
.control
set filetype=ascii
tran 0.05n 5.2u 0 0.05n
let idiff = i(vgp) - i(vgn)
write hd3.raw idiff
.endc
.end
