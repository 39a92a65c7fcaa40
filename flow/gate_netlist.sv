// ============================================================================
// gate_netlist.sv   Routed netlist of colvane_logic for gate-level tests
// ============================================================================

`timescale 1ns/1ps

// soft is a keyword from IEEE 1800-2012 on, and a port of the netlist
`begin_keywords "1800-2009"
`include "6_final.v"
`end_keywords
