* extracted netlist excerpt with a value that is not a number
C0 INP VDD twenty
