* vdd_input's drop below vdd
* Zero at every corner. The record of a filter shared by several channels runs the benches with
* --at vdd_input_drop=0.1, which signoff writes after this line.
.param vdd_input_drop=0
