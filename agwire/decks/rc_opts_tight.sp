* reltol/abstol/vntol as the accuracy self-check prescribes; chgtol is
* lowered because its 1e-14 C default exceeds the whole charge of fF nodes
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-22
