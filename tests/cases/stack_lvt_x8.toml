# Two rep_lvt_x8 in neighbouring double rows sharing a VGND rail, the upper one flipped and
# overlapping the lower by one site, each row with its tap. lvtn of the two cells must keep lvtn.2.
name = "envat_stack_lvt_x8"

[[row]]
x = 0.0
cells = ["envat_tap", "rep_lvt_x8"]

[[row]]
x = 4.6
cells = ["envat_tap", "rep_lvt_x8"]
