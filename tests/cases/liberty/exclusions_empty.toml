# No exclusions
model = "bsim4"

