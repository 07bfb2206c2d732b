set(models datasheet_missing/edge_comb)
set(analog datasheet_ok/delay_line)
set(fails "datasheet_missing/edge_comb/spec/table.md: No such file or directory")
