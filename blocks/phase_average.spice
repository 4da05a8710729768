.subckt phase_average mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mid12 mid13 mid14 mid15
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vss

* INNER RING
* The buffers' inner nodes move slowly, so their edges overlap their neighbours' and a weak ring averages
* them well before the output stage sharpens the edge again. Stronger, it keeps the inner node from its rails
* at ss_hot and the output nfet can no longer hold the phase low.
XM0 mid0 mid1 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ about 5 kohm; narrow, since a 2.85 um unit carries about 24 fF and holds the inner node off its rails at ss_hot
XM1 mid1 mid2 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM2 mid2 mid3 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM3 mid3 mid4 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM4 mid4 mid5 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM5 mid5 mid6 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM6 mid6 mid7 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM7 mid7 mid8 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM8 mid8 mid9 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM9 mid9 mid10 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM10 mid10 mid11 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM11 mid11 mid12 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM12 mid12 mid13 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM13 mid13 mid14 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM14 mid14 mid15 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0
XM15 mid15 mid0 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XM0

* OUTPUT RING
* Each unit ties a phase to the next in time, and ph15 back to ph0 with the same unit. It averages the output
* stage's own spread. A stronger ring slows the phase's rising edge past its budget.
XR0 ph0 ph1 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ about 5 kohm, narrow to keep the phase's rising edge fast; the units' own spread is over its share (open item)
XR1 ph1 ph2 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR2 ph2 ph3 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR3 ph3 ph4 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR4 ph4 ph5 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR5 ph5 ph6 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR6 ph6 ph7 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR7 ph7 ph8 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR8 ph8 ph9 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR9 ph9 ph10 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR10 ph10 ph11 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR11 ph11 ph12 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR12 ph12 ph13 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR13 ph13 ph14 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR14 ph14 ph15 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0
XR15 ph15 ph0 vss sky130_fd_pr__res_high_po w=0.69 l=9.72 $ as XR0

.ends phase_average
