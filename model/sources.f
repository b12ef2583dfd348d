model/model_parameters.sv
model/coil_tank.sv
model/rail_channel.sv
model/slope_comparator_model.sv
model/switch_driver_model.sv
model/strongarm_model.sv
model/rectifier_model.sv
rtl/rail_select.sv
