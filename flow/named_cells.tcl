# Named cell list

# List the kit cells instantiated by name
# Before techmapping, every cell whose type is a kit cell comes from the RTL itself.
tee -q -o $::env(RESULTS_DIR)/1_named_cells.txt select -list t:sky130_fd_sc_hd__*

# Write dont_touch as a number
# OpenROAD's Verilog reader converts the attribute with stoi, so the RTL's "true" stops
# link_design with a bare "stoi" error. As 1 it marks the cells dont_touch at link time.
setattr -set dont_touch 1'b1 a:dont_touch
