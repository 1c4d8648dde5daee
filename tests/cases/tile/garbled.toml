# Rules file cut off in the middle of a table
grid = 0.005
[layers
activ = [1, 0
