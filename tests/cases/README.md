# Test cases

Inputs that the project writes for its own tests go here.
