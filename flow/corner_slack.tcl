read_db $::env(SEQ_RESULTS)/6_final.odb
read_liberty $::env(SEQ_LIB)
read_sdc $::env(SEQ_RESULTS)/6_final.sdc
read_spef $::env(SEQ_RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
