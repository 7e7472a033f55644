"""Extraction-in-the-loop sizer: cells/<cell>/spec.yaml -> library/sizes/<cell>.yaml and the
sized layout source (see loop.py for the method, bench.py for the benches, spec.py for the spec)."""
