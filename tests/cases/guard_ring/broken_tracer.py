# ==========================================================================
# broken_tracer.py  a deliberate test bug: makes the net tracer raise
# ==========================================================================

import pya


class BrokenTracer:

    def __init__(self, *arguments):
        raise RuntimeError("net tracer broken on purpose")


pya.LayoutToNetlist = BrokenTracer
