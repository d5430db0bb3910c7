# No exclusions
