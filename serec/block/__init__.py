"""A block of serec cells, from its netlist to its sign-off: the block's files read and checked
(design), OpenROAD place and route (route), the flow and its checks (flow), the gate-level
reference in iverilog (rtlsim) and the transient of its extraction (sim)."""
