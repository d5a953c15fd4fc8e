"""The fit room's error: a query outside a model's range, or a model file that can't be
read.  Its own module, so that each model form and the model file share it without
importing each other."""


class ModelError(ValueError):
    """A query outside the model's range, or a model file that can't be read."""
