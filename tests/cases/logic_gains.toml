# Logic bench gain sets
# Typed in from the datasheet's block figures ("Block figures", commit 9d91a67, and for Kp per fine-DAC gain
# the model bench's figures at tt) and shared with no bench run. low takes the slow column, typical the tt
# column and high the fast column. The detector's decision time after fb is the bbpd bench's typical
# figure (decision_ps) at each corner, run on commit 9ab2d8d. The common values are the plan's and
# spice/prop.sp's. ridal/closed.py builds each band set from these figures (logic_gains).

[common]
f_ref = 250e6
icp_unit_a = 2.66e-6         # pump unit current Iu at typical
r_ohm = 5.0e3                # R from vp to vpref at nominal passives
cp_f = 212e-15               # Cp across R at nominal passives
kp_codes_per_v = 23500       # Kp per fine-DAC gain at typical: the model bench's 4.91 GHz/V over 208 kHz a code at N = 10 and 3.34 GHz/V over 143 kHz at N = 16
sigma_s = 3.8e-12            # rms time error at the detector, noise budget
clock_tree_s = 150e-12
delay_cycles = 3.5

[low]
lowest_hz = 2.21e9           # band 0, fine 0
highest_hz = 4.49e9          # band 31, fine 1023
largest_band_step_hz = 100.2e6
least_fine_span_steps = 2.27
fine_step_4ghz_hz = 131e3    # fine step in the band nearest 4 GHz
tracking = -0.337            # Kp*Icp*R against the fine DAC gain
bbpd_offset_s = -4.13e-12
bbpd_decision_s = 37.7e-12  # slow
rscale = 1.2
cscale = 1.2

[typical]
lowest_hz = 2.06e9
highest_hz = 4.58e9
largest_band_step_hz = 103.2e6
least_fine_span_steps = 2.08
fine_step_4ghz_hz = 143e3
tracking = 0.0
bbpd_offset_s = -2.13e-12
bbpd_decision_s = 27.2e-12  # tt
rscale = 1.0
cscale = 1.0

[high]
lowest_hz = 1.95e9
highest_hz = 4.67e9
largest_band_step_hz = 107.8e6
least_fine_span_steps = 2.10
fine_step_4ghz_hz = 159e3
tracking = 0.191
bbpd_offset_s = -1.13e-12
bbpd_decision_s = 20.4e-12  # fast
rscale = 0.8
cscale = 0.8
