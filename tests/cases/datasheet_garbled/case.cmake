set(models datasheet_garbled/edge_comb)
set(analog datasheet_ok/delay_line)
set(fails "values.csv:3: cannot read 'forty' as a number")
