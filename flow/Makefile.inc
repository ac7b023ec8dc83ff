.PHONY: integrate

# INTEGRATOR'S RUN
# The macro from its LEF and GDS in a small digital top, placed and routed by the
# stock flow; prints the router's violations and the pins left open.
integrate: lef
	$(RTL_NEED_PDK)
	$(RTL_NEED_FLOW)
	$(PYTHON) -m soutia.integrate --work build/integrate
