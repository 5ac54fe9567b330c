"""Hand-over views: symbol, LEF, Verilog-A model, datasheet."""
