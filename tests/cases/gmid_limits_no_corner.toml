# a limits file without corners
kind = "models"
kit = "sky130"
