resistor fixture for the raw-file reader
vgp a 0 sin(0 1 1meg)
vgn b 0 0
r1 a b 1k
.control
set filetype=ascii
tran 20n 5u
let idiff = i(vgp) - i(vgn)
write resistor.raw idiff
.endc
.end
