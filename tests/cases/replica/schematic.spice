* schematic replica: the gm cell is an instance
.subckt replica vref rst inta join intb pd out_a out_b vbn vdd vss
XGM gp gn out vbn en vdd vss gm_cell
XCA1 out_a vss cap_cmim w=11.21u l=11.21u
.ends replica
