# Routed controller's worst slack in the four views at the range's edges

set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results build/flow/results/sky130hd/nahla_ctl/base
set views {ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95}

define_corners {*}$views
foreach view $views {
  read_liberty -corner $view $lib_dir/sky130_fd_sc_hd__$view.lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach view $views {
  puts [format "%-14s setup %7.4f ns  hold %7.4f ns" $view \
    [sta::worst_slack -max -corner $view] [sta::worst_slack -min -corner $view]]
}
