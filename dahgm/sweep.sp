* gm/ID sweep of one device over its lengths and source-bulk voltages
.lib ${models}/cornerMOSlv.lib mos_${corner}
.options temp=${temp}
.param length=${first_length}

* source at ground; a PMOS is swept with negative gate, drain and bulk voltages.
* Every quantity is swept with one finger, the capacitances alone again with
* more fingers on a coarser grid, to split their part per device from their
* part per finger
vg g 0 0
vd d 0 0
vb b 0 0
x1 d g 0 b ${model} w=${total_width}u l={length*1e-6} ng=${fingers}

.control
set num_threads=1
set filetype=binary
set appendwrite
foreach length ${lengths}
  foreach bulk ${bulks}
    alterparam length = $$length
    reset

    * set the bulk after the reset, which restores the netlist's value
    alter vb dc = $$bulk

    * save what the reset dropped, with the instance's size and the bulk voltage
    save v(g) v(d) v(b) @n.x1.n${model}[l] @n.x1.n${model}[w]
${saves}
    * VGS inside, VDS outside
    dc vg 0 ${vgs_stop} ${vgs_step} vd 0 ${vds_stop} ${vds_step}
    write sweep.raw
    destroy all
  end
end
.endc
.end
