* ----------------------------------------------------------------------------
* model_empty.spice    stand-in netlist for the model bench tests
* ----------------------------------------------------------------------------
