from padweave.tech import sky130

__all__ = ["sky130"]
