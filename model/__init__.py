# Channel model
