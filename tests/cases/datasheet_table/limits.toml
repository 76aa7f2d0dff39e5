# limits for the datasheet table tests
kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "top"
figure = "sweep.f_top_ghz"
max = 4.275
unit = "GHz"
about = "Highest step | average"

[[spec]]
name = "top_tt"
figure = "sweep.f_top_ghz"
max = 4.275
unit = "GHz"
corners = ["tt"]
reason = "typical corner alone"

[[spec]]
name = "bottom"
figure = "sweep.f_bottom_ghz"
min = 3.70
unit = "GHz"
about = "Lowest step average"
