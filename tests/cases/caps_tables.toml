# cap_cmim tables written for these tests, each saved as the table of one corner in place of the built one;
# c holds one row a width, in F

[good]
w = [1.0, 10.0, 40.0]
l = [1.0, 10.0, 40.0]
c = [[1.6e-15, 15.0e-15, 60.0e-15], [15.0e-15, 150.0e-15, 600.0e-15], [60.0e-15, 600.0e-15, 2400.0e-15]]

[short_row]
message = "c is not a finite array of w by l"
w = [1.0, 10.0, 40.0]
l = [1.0, 10.0, 40.0]
c = [[1.6e-15, 15.0e-15, 60.0e-15], [15.0e-15, 150.0e-15, 600.0e-15]]

[transposed]
message = "c is not a finite array of w by l"
w = [1.0, 10.0, 40.0]
l = [1.0, 40.0]
c = [[1.6e-15, 15.0e-15, 60.0e-15], [60.0e-15, 600.0e-15, 2400.0e-15]]

[not_finite]
message = "c is not a finite array of w by l"
w = [1.0, 10.0, 40.0]
l = [1.0, 10.0, 40.0]
c = [[1.6e-15, 15.0e-15, 60.0e-15], [15.0e-15, nan, 600.0e-15], [60.0e-15, 600.0e-15, 2400.0e-15]]

[infinite]
message = "c is not a finite array of w by l"
w = [1.0, 10.0, 40.0]
l = [1.0, 10.0, 40.0]
c = [[1.6e-15, 15.0e-15, 60.0e-15], [15.0e-15, 150.0e-15, 600.0e-15], [60.0e-15, 600.0e-15, inf]]

[negative]
message = "not a positive capacitance"
w = [1.0, 10.0, 40.0]
l = [1.0, 10.0, 40.0]
c = [[-1.6e-15, -15.0e-15, -60.0e-15], [-15.0e-15, -150.0e-15, -600.0e-15], [-60.0e-15, -600.0e-15, -2400.0e-15]]

[falling_axis]
message = "an axis that is not rising"
w = [40.0, 10.0, 1.0]
l = [1.0, 10.0, 40.0]
c = [[60.0e-15, 600.0e-15, 2400.0e-15], [15.0e-15, 150.0e-15, 600.0e-15], [1.6e-15, 15.0e-15, 60.0e-15]]
