set num_threads=1
set ngbehavior=hsa
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
