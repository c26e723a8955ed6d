# Rectangles in um, as [layer, x1, y1, x2, y2], and the violations each case
# must give. Every case also gets the base shapes: one contacted substrate tie
# with its Metal1, so that the layers the script requires are present.

[base]
rects = [
  ["Activ", 0.0, 0.0, 1.0, 1.0],
  ["pSD", -0.2, -0.2, 1.2, 1.2],
  ["Cont", 0.4, 0.4, 0.56, 0.56],
  ["Metal1", 0.3, 0.3, 0.7, 0.7],
]

# LATCH-UP

[[case]]
name = "nplus_within_reach"
expect = {"LU.b" = 0}
rects = [["Activ", 20.8, 0.0, 20.9, 1.0]]

[[case]]
name = "nplus_beyond_reach"
expect = {"LU.b" = 1}
rects = [["Activ", 20.8, 0.0, 21.1, 1.0]]

[[case]]
name = "nplus_diagonal_within"
expect = {"LU.b" = 0}
rects = [["Activ", 14.9, 14.9, 15.0, 15.0]]

[[case]]
name = "nplus_diagonal_beyond"
# 20.2 um from the tie's corner, but within 20 um of it in x and in y
expect = {"LU.b" = 1}
rects = [["Activ", 15.2, 15.2, 15.3, 15.3]]

[[case]]
name = "tie_without_contact"
base = false
expect = {"LU.b" = 1}
rects = [
  ["Activ", 0.0, 0.0, 1.0, 1.0],
  ["pSD", -0.2, -0.2, 1.2, 1.2],
  ["Activ", 3.0, 0.0, 4.0, 1.0],
  ["Cont", 3.4, 0.4, 3.56, 0.56],
  ["Metal1", 3.3, 0.3, 3.7, 0.7],
]

[[case]]
name = "nplus_in_well"
expect = {"LU.b" = 0}
rects = [["Activ", 40.0, 0.0, 41.0, 1.0], ["NWell", 39.0, -1.0, 42.0, 2.0]]

# METAL1

[[case]]
name = "m1_wide_close"
expect = {"M1.wide" = 1}
rects = [["Metal1", 5.0, 0.0, 5.35, 3.0], ["Metal1", 5.56, 0.0, 5.76, 3.0]]

[[case]]
name = "m1_wide_apart"
expect = {"M1.wide" = 0}
rects = [["Metal1", 5.0, 0.0, 5.35, 3.0], ["Metal1", 5.58, 0.0, 5.78, 3.0]]

[[case]]
name = "m1_not_wide"
expect = {"M1.wide" = 0}
rects = [["Metal1", 5.0, 0.0, 5.3, 3.0], ["Metal1", 5.51, 0.0, 5.71, 3.0]]

[[case]]
name = "m1_short_run"
expect = {"M1.wide" = 0}
rects = [["Metal1", 5.0, 0.0, 5.35, 3.0], ["Metal1", 5.56, 2.0, 5.76, 4.0]]

[[case]]
name = "m1_long_run"
expect = {"M1.wide" = 1}
rects = [["Metal1", 5.0, 0.0, 5.35, 3.0], ["Metal1", 5.56, 1.9, 5.76, 4.0]]

[[case]]
name = "m1_huge_close"
expect = {"M1.huge" = 1, "M1.wide" = 0}
rects = [["Metal1", 5.0, 0.0, 15.1, 12.0], ["Metal1", 15.69, 0.0, 15.89, 12.0]]

[[case]]
name = "m1_huge_apart"
expect = {"M1.huge" = 0}
rects = [["Metal1", 5.0, 0.0, 15.1, 12.0], ["Metal1", 15.71, 0.0, 15.91, 12.0]]

# METAL2 TO METAL5

[[case]]
name = "m2_wide_close"
expect = {"M2.wide" = 1}
rects = [["Metal2", 5.0, 0.0, 5.44, 3.0], ["Metal2", 5.67, 0.0, 5.87, 3.0]]

[[case]]
name = "m2_wide_apart"
expect = {"M2.wide" = 0}
rects = [["Metal2", 5.0, 0.0, 5.44, 3.0], ["Metal2", 5.69, 0.0, 5.89, 3.0]]

[[case]]
name = "m2_not_wide"
# 0.39 um is not wider than 0.39 um
expect = {"M2.wide" = 0}
rects = [["Metal2", 5.0, 0.0, 5.39, 3.0], ["Metal2", 5.62, 0.0, 5.82, 3.0]]

[[case]]
name = "m3_wide_close"
expect = {"M3.wide" = 1}
rects = [["Metal3", 5.0, 0.0, 5.44, 3.0], ["Metal3", 5.67, 0.0, 5.87, 3.0]]

[[case]]
name = "m3_wide_apart"
expect = {"M3.wide" = 0}
rects = [["Metal3", 5.0, 0.0, 5.44, 3.0], ["Metal3", 5.69, 0.0, 5.89, 3.0]]

[[case]]
name = "m4_wide_close"
expect = {"M4.wide" = 1}
rects = [["Metal4", 5.0, 0.0, 5.44, 3.0], ["Metal4", 5.67, 0.0, 5.87, 3.0]]

[[case]]
name = "m4_wide_apart"
expect = {"M4.wide" = 0}
rects = [["Metal4", 5.0, 0.0, 5.44, 3.0], ["Metal4", 5.69, 0.0, 5.89, 3.0]]

[[case]]
name = "m5_wide_close"
expect = {"M5.wide" = 1}
rects = [["Metal5", 5.0, 0.0, 5.44, 3.0], ["Metal5", 5.67, 0.0, 5.87, 3.0]]

[[case]]
name = "m5_wide_apart"
expect = {"M5.wide" = 0}
rects = [["Metal5", 5.0, 0.0, 5.44, 3.0], ["Metal5", 5.69, 0.0, 5.89, 3.0]]

[[case]]
name = "m4_huge_close"
expect = {"M4.huge" = 1, "M4.wide" = 0}
rects = [["Metal4", 5.0, 0.0, 15.1, 12.0], ["Metal4", 15.69, 0.0, 15.89, 12.0]]

[[case]]
name = "m4_huge_apart"
expect = {"M4.huge" = 0}
rects = [["Metal4", 5.0, 0.0, 15.1, 12.0], ["Metal4", 15.71, 0.0, 15.91, 12.0]]

# TOPMETAL2

[[case]]
name = "tm2_wide_close"
expect = {"TM2.wide" = 1}
rects = [["TopMetal2", 5.0, 0.0, 10.1, 55.0], ["TopMetal2", 15.09, 0.0, 17.09, 55.0]]

[[case]]
name = "tm2_wide_apart"
expect = {"TM2.wide" = 0}
rects = [["TopMetal2", 5.0, 0.0, 10.1, 55.0], ["TopMetal2", 15.11, 0.0, 17.11, 55.0]]

[[case]]
name = "tm2_short_run"
expect = {"TM2.wide" = 0}
rects = [["TopMetal2", 5.0, 0.0, 10.1, 55.0], ["TopMetal2", 15.09, 5.0, 17.09, 55.0]]
