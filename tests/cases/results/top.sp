results-table case, the filter through an include
.include top.inc
.end
