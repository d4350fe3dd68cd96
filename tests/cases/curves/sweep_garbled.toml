[[spec]]
name   = "efficiency_curve"
figure = "efficiency_sweep.efficiency_pct"
at     = {p_dbm = [-20, "-13", 0]}
