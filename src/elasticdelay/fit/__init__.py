"""Fitting: the shipped model (splines through a sparse sample, vt_spline), the
specification's per-grid-point quadratic in (Vdd, T) (vt_quadratic), and the model
file they are kept in (model_file)."""
from .errors import ModelError
from .model_file import load_model, save_model
from .vt_quadratic import VTModel, fit_model
from .vt_spline import SplineModel, build_model

__all__ = ["ModelError", "load_model", "save_model", "VTModel", "fit_model", "SplineModel", "build_model"]
