* ============================================================================
* .spiceinit : the sign-off's ngspice set-up for SKY130, for own runs
* ============================================================================
set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
set numdgt=10
