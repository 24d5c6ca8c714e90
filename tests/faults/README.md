# Planted faults

Each patch here is a deliberate test bug. `signoff` applies it with `patch -p1` to a copy of the project, runs the
fault's build there, and expects the named check or command to fail. The first lines of every patch say that it is a
deliberate test bug. The locked faults of delay_bias name their patches in `signoff/delay_bias.limits.toml`; none of
them is written yet, because the parts they are planted in are not built.
