* the .model card lowba_fit is written by model/fit.py for one corner
.subckt lowba INP INN OUT EN IREF VDD VSS
nmodel INP INN OUT EN IREF VDD VSS O1 lowba_fit
.ends
