[[spec]]
name = "pout_1v7"
figure = "pout.pout_min_dbm"
min = 10
at = {vdd = 1.7}

[[spec]]
name = "pout_low"
figure = "pout.pout_min_dbm"
min = 10
stretch = true
at = {vdd = [1.7, 1.9]}

[[spec]]
name = "pout_high"
figure = "pout.pout_max_dbm"
max = 14
stretch = true
at = {vdd = [1.7, 1.9]}

[[spec]]
name = "pae"
figure = "pout.pae_min_pct"
min = 25
at = {vdd = [1.7, 1.9]}

[[spec]]
name = "stab_k"
figure = "stab.k_min"
min = 1

[[spec]]
name = "stab_b1"
figure = "stab.b1_min"
min = 0

[[spec]]
name = "stress_lv"
figure = "stress.lv_max_v"
max = 1.95
corners = ["ff_hot"]

[[spec]]
name = "stress_hv_ds"
figure = "stress.hv_ds_max_v"
max = 10.5
corners = ["ff_hot"]

[[spec]]
name = "stress_hv_g"
figure = "stress.hv_g_max_v"
max = 5.5
corners = ["ff_hot"]
