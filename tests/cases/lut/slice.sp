* gm/ID sweep of one device at one length and source-bulk voltage
.lib ${models}/cornerMOSlv.lib mos_${corner}
.options temp=${temp}

* source at ground; a PMOS is swept with negative gate, drain and bulk voltages
vg g 0 0
vd d 0 0
vb b 0 0
x1 d g 0 b ${model} w=${width}u l=${length}u ng=1

.control
set num_threads=1

* set the bulk as the looped sweep does
alter vb dc = ${bulk}
save v(g) v(d) v(b) @n.x1.n${model}[l] @n.x1.n${model}[w]
save @n.x1.n${model}[ids] @n.x1.n${model}[gm] @n.x1.n${model}[gds] @n.x1.n${model}[gmb]
save @n.x1.n${model}[vth] @n.x1.n${model}[sid]
save @n.x1.n${model}[cgg] @n.x1.n${model}[cgs] @n.x1.n${model}[cgd] @n.x1.n${model}[cdd]
save @n.x1.n${model}[css] @n.x1.n${model}[cgsol] @n.x1.n${model}[cgdol]
save @n.x1.n${model}[cjd] @n.x1.n${model}[cjs]

* VGS inside, VDS outside
dc vg 0 ${vgs_stop} ${vgs_step} vd 0 ${vds_stop} ${vds_step}
set filetype=binary
write sweep.raw
.endc
.end
