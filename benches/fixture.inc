.include dut.inc

* load to a mid-supply that follows vs
.include load.inc
bmid mid 0 v=v(vs)/2
