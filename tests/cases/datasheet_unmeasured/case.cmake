set(models datasheet_unmeasured/edge_comb)
set(analog datasheet_ok/delay_line)
set(fails "row lock_time has no figure at ss, and the report does not mark it failed and pending")
