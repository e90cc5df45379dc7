read_db $env(NETLIST_ODB)
write_cdl -masters $env(NETLIST_MASTERS) $env(NETLIST_CDL)
