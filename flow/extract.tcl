# routed parasitics of one corner: the flow's extraction rules, scaled to the corner's wires
read_db $::env(RESULTS)/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
set scale [dict get {slow 1.1 fast 0.9} $::env(CORNER)]
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(SPEF)
