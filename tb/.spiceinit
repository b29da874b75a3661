set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
