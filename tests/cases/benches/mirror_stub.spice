* Stand-in for the kit's nfet in the bench's DECAY mirror, so that the known circuits run without the models.
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
rstub d s 1g
.ends
