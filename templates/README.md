# Jinja2 netlists

This folder holds the Jinja2 netlist templates that stand in for an Hdl21
generator where Hdl21 cannot serve. None is needed yet: every block is
netlisted by its generator in `hdl/`, and `NETLIST_PATH` in the Makefile is
`hdl21`.
