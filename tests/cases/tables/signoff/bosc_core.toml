kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "tracking_bw"
figure = "tracking.bw_ghz"
min = 1
unit = "GHz"
about = "Tracking bandwidth"
