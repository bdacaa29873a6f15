+timescale+1ns/1ps
rtl/sequencer.sv
