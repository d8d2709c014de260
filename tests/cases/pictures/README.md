# Picture cases

`run/` is a cut-down bitcell sign-off run. Its butterflies are those of the sign-off run at commit 99eaa41 at
ff and fs, every 17th point of each sweep kept along with the last, so each file holds 60 points. The hold and
read SNM rows of `run/spec/values.csv` at ff and fs are what `snipcell.measure.snm` measures on these shorter
sweeps, which is up to 0.8 mV below the full run. The other rows are the full run's, with three retention
samples at each corner, as `limits.toml` asks.

| file | what it holds |
|---|---|
| `fs_worst.csv` | ff raised above fs in both SNM rows, so fs is the worst corner |
| `short_line.csv`, `not_a_number.csv`, `nan.csv`, `inf.csv`, `bad_header.csv` | one garbled line |
| `unknown_corner.csv`, `unknown_sample_corner.csv` | a corner the kit does not have (`nokit`, `xx`) |
| `twice.csv` | two hold SNM values at tt |
| `no_read_row.csv` | no read SNM row |
| `drv_no_sf.csv`, `drv_short.csv` | no retention sample at sf, two samples at fs |
| `limits_no_drv.toml` | limits without a retention_voltage row |
