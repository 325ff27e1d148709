model/model_params.sv
model/rstring.sv
model/mux8.sv
model/interp_buffer.sv
model/sampler.sv
model/output_amp.sv
model/ladder.sv
model/comparator.sv
model/slice_model.sv
