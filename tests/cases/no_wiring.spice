* Extracted netlist with devices and no wiring capacitors
XM1 A B C D sg13_lv_nmos w=1u l=1u
