include = "datasheet_limits.toml"

[library]
cells = ["soutia_core", "soutia_bias"]

[[cell]]
name = "soutia_seq"

[[spec]]
name = "wake_vref_current"
figure = "wake.iref_peak_ua"
max = 10
unit = "uA"
about = "peak current between the macro and VREF from PD falling to the clamp opening, 2 uA of photocurrent; the project's own row"
