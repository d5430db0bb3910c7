* Made-up card with a line that is not name = value pairs

.model demo_model.1 nmos
+ level = 54 version = 4.5
+ k3 = = 80
