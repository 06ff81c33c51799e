schema = 1
[[row]
id = "x"
