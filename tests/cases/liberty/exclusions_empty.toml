# No exclusions
model = "charge"

