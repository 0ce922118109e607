# Antenna check of the routed order monitor
read_db $::env(CTRL_RESULTS)/6_final.odb
check_antennas -verbose
