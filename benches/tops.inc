* Never simulated. Each configuration defines dut first, in the header of every run through its
* [spice] include, and ngspice keeps the first definition of a subcircuit. signoff finds a deck's
* cells only through the subcircuits that the deck itself defines, so this one names both tops.
.subckt dut INP INN OUT EN IREF VDD VSS
xlowba INP INN OUT EN IREF VDD VSS lowba
xlowba_ab INP INN OUT EN IREF VDD VSS lowba_ab
.ends
