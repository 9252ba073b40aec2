* Column foot: the two search-line drivers and the write driver under one column

.subckt column_foot SL_IN SLB_IN WD CSEL SL SLB BL BLB VDD VSS
Xsl SL_IN SL VDD VSS sl_driver
Xslb SLB_IN SLB VDD VSS sl_driver
Xwrite WD CSEL BL BLB VDD VSS write_driver
.ends column_foot
