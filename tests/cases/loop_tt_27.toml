# Loop bench at tt and 27 C on the schematic of tsense_bias, from
# signoff sim signoff/tsense.toml loop --schematic -j 2 --out build/loop_schematic on 129acb0
run = "signoff sim signoff/tsense.toml loop --schematic -j 2 --out build/loop_schematic"
commit = "129acb0"
corner = "tt"
temp_c = 27
unity_hz = 15251
pm_deg = 73.768
dc_gain_db = 75.09
