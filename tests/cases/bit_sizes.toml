# Size sets of keep_bit drawn at random at the third review, where the Metal2
# column check refused them. Sizes are (w per finger, l, fingers) in um, the
# pull-down (kind, w, l, count). outcome is "clean" (builds, and signoff's drc,
# lvs and pex pass from tests/cases/bit_sizes_signoff.toml) or "refused", with
# the message the refusal must hold.

[[case]]
name = "rbit_01"
outcome = "clean"
pull_down = ["nmos", 0.83, 4.045, 1]
[case.sizes]
MP1 = [4.0, 1.44, 3]
MPD = [3.39, 1.69, 2]
MR = [1.815, 1.135, 1]
MPB1 = [0.995, 0.49, 3]
MNB1 = [2.03, 0.615, 1]
MPB2 = [2.77, 1.155, 3]
MNB2 = [3.415, 0.94, 3]

[[case]]
name = "rbit_02"
outcome = "clean"
pull_down = ["nmos", 0.915, 0.57, 1]
[case.sizes]
MP1 = [1.72, 0.77, 3]
MPD = [0.79, 1.76, 2]
MR = [1.06, 1.55, 1]
MPB1 = [2.19, 0.465, 3]
MNB1 = [3.39, 0.72, 1]
MPB2 = [3.59, 0.525, 3]
MNB2 = [1.785, 1.44, 1]

[[case]]
name = "rbit_07"
outcome = "clean"
pull_down = ["nmos", 0.905, 3.145, 1]
[case.sizes]
MP1 = [3.545, 0.55, 2]
MPD = [0.865, 1.56, 1]
MR = [0.945, 0.705, 3]
MPB1 = [0.55, 0.53, 1]
MNB1 = [1.75, 1.74, 3]
MPB2 = [3.2, 0.775, 2]
MNB2 = [3.265, 1.845, 3]
