"""Verilog-A model of the HAIRO receiver and its fit from block simulations."""
