# limits with no corner

kind = "analog"
kit = "sky130A"
