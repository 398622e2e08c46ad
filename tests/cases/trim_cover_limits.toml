# Test input for benches/trim_cover.py: a goal of the same shape as the locked one, written for the tests.
kind = "models"
[[goal]]
figure = "trim_cover_sigmas"
value = "spec.trim_range / spec.pretrim_sigma"
min = 4
