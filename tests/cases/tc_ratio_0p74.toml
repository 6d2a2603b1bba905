# Written by `reify-trim tc-study` (src/reify_trim/tc_study.py); do not edit.
# Command: reify-trim tc-study --design design/tsense.toml --netlists build/netlist --out build/tc_study

[study]
cell = "tsense_afe"
corner = "tt"
design = "design/tsense.toml"
trim_temp_c = 65.0
temps_c = [-40.0, -25.0, -10.0, 5.0, 20.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0]
code_shift = -4
wall_s = 70.23226
run_s = { signoff = 16.78262, tc_aware = 70.22932 }
points = { signoff = "19 at gmin 1e-12", tc_aware = "35 at gmin 1e-11/2e-11" }

[segment.signoff]
w_um = 1.41
l_um = 21.69
temps_c = [-40.0, -25.0, -10.0, 5.0, 20.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0]
r_ohm = [32083.38, 32085.56, 32086.94, 32087.52, 32087.31, 32086.93, 32086.29, 32084.49, 32081.88, 32078.48, 32074.28, 32069.29, 32063.5]

[segment.tc_aware]
w_um = 1.41
l_um = 21.69
temps_c = [-40.0, -25.0, -10.0, 5.0, 20.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0]
r_ohm = [35618.41, 34762.06, 33943.73, 33163.43, 32421.15, 32087.77, 31716.9, 31050.67, 30422.47, 29832.29, 29280.14, 28766.01, 28289.91]

[res_tc]
models = "tc_aware"
corners = ["nom"]
temps_c = [-40, 27, 125]
tnom_c = 27
r_ohm = [[35618.41, 32087.77, 28289.91]]
tc1 = [-0.001465813]
tc2 = [2.63338e-06]
card = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice"
card_lines = ["52 (rend1): + tc1 = -4.3e-4", "53 (rend1): + tc2 = -1.3e-5", "56 (rend2): + tc1 = -4.3e-4", "57 (rend2): + tc2 = -1.3e-5", "62 (rbody): + tc1 = -1.47e-3", "63 (rbody): + tc2 = 2.7e-6", "65: .model resbody r tc1 = {-1.47e-3-5e-7*sky130_fd_pr__res_xhigh_po__var_mult*rsheet} tc2 = 2.7e-6 tnom = 25.0", "66: .model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25.0"]

[case.a]
models = "signoff"
reading = "reading"
alpha = 12.49534
a_k = 629.4584
b_c = -299.1216
code = 26
err_hi_c = 0.02179977
err_lo_c = -0.02193876
idd_code_0_ua = 3.254135
idd_code_63_ua = 3.254137
err_c = [-0.02193876, 0.0003994612, 0.01101389, 0.01273244, 0.008364479, 0.000738472, -0.00731137, -0.01298431, -0.01367928, -0.007333109, 0.006197475, 0.02179977]
vbe_v = [0.7676249, 0.7392463, 0.7105155, 0.6814516, 0.6520717, 0.6223914, 0.5924249, 0.5621853, 0.5316852, 0.5009363, 0.4699518, 0.4387477]
dvbe_v = [0.0429779, 0.04563996, 0.04830896, 0.05098427, 0.05366527, 0.05635138, 0.05904204, 0.06173673, 0.06443486, 0.06713566, 0.06983762, 0.07253688]
scan_codes = [24, 25, 26, 27, 28]
scan_reading_c = [65.23033, 65.1076, 64.98702, 64.86808, 64.75137]

[case.b]
models = "tc_aware"
reading = "reading"
alpha = 12.49534
a_k = 629.4584
b_c = -299.1216
code = 22
err_hi_c = 0.807401
err_lo_c = -0.7099105
idd_code_0_ua = 3.24412
idd_code_63_ua = 3.244119
err_c = [0.44350197278373954, 0.7620309, 0.6925805, 0.6004728, 0.4875949, 0.355707, 0.2071482, 0.04424671, -0.1303549, -0.3143001, -0.5063548, -0.7099105]
vbe_v = [0.7642399, 0.7361685, 0.7077972, 0.6791416, 0.6502154, 0.6210302, 0.5915959, 0.5619211, 0.5320134, 0.5018793, 0.471526, 0.4409634]
dvbe_v = [0.04302168, 0.04567412, 0.04833438, 0.05100178, 0.05367574, 0.0563556, 0.05904081, 0.06173073, 0.06442477, 0.0671221, 0.06982134, 0.07251897]
scan_codes = [20, 21, 22, 23, 24, 25, 26, 27, 28]
scan_reading_c = [65.30326, 65.17251, 65.04422, 64.91782, 64.79411, 64.67168, 64.55139, 64.43276, 64.31632]

[case.c]
models = "tc_aware"
reading = "reading_silicon"
alpha = 12.19227
a_k = 635.8716
b_c = -298.5724
code = 26
err_hi_c = 0.01962221
err_lo_c = -0.01966057
idd_code_0_ua = 3.24412
idd_code_63_ua = 3.244119
err_c = [-0.01966057, -0.001294603, 0.008492674, 0.01137999, 0.00881621, 0.002950264, -0.004144312, -0.01008289, -0.01213233, -0.007915971, 0.003704507, 0.01962221]
vbe_v = [0.7654754, 0.7374856, 0.709196, 0.680622, 0.6517774, 0.6226738, 0.5933211, 0.5637279, 0.5339016, 0.503849, 0.4735769, 0.4430948]
dvbe_v = [0.04302167, 0.04567413, 0.04833437, 0.05100181, 0.05367573, 0.05635562, 0.05904082, 0.06173073, 0.06442476, 0.0671221, 0.06982133, 0.07251897]
scan_codes = [20, 21, 22, 23, 24, 25, 26, 27, 28]
scan_reading_c = [65.75226, 65.61969, 65.48961, 65.36144, 65.23601, 65.11187, 64.98991, 64.86964, 64.75158]
