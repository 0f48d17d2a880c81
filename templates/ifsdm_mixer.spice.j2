* ifsdm_mixer: input resistors and commutating switches, written by jolif from templates/ifsdm_mixer.spice.j2
.subckt ifsdm_mixer inp inn lop lon outp outn vss
xrp inp ap vss sky130_fd_pr__res_xhigh_po_{{ res.wtag }} l={{ res.l }}
xrn inn an vss sky130_fd_pr__res_xhigh_po_{{ res.wtag }} l={{ res.l }}
xm1 outp lop ap vss sky130_fd_pr__nfet_g5v0d10v5 w={{ sw.w }} l={{ sw.l }} nf={{ sw.nf }} ad={{ sw.ad }} as={{ sw.as }} pd={{ sw.pd }} ps={{ sw.ps }}
xm2 outn lon ap vss sky130_fd_pr__nfet_g5v0d10v5 w={{ sw.w }} l={{ sw.l }} nf={{ sw.nf }} ad={{ sw.ad }} as={{ sw.as }} pd={{ sw.pd }} ps={{ sw.ps }}
xm3 outn lop an vss sky130_fd_pr__nfet_g5v0d10v5 w={{ sw.w }} l={{ sw.l }} nf={{ sw.nf }} ad={{ sw.ad }} as={{ sw.as }} pd={{ sw.pd }} ps={{ sw.ps }}
xm4 outp lon an vss sky130_fd_pr__nfet_g5v0d10v5 w={{ sw.w }} l={{ sw.l }} nf={{ sw.nf }} ad={{ sw.ad }} as={{ sw.as }} pd={{ sw.pd }} ps={{ sw.ps }}
.ends ifsdm_mixer
