# a row whose bench has figures but no source in the generator's table
set(models datasheet_unsourced/edge_comb)
set(analog datasheet_ok/delay_line)
set(fails "the bench comb_stop of row clock_stop has no source in the generator's table")
