"""The model file: one arc's model as JSON (gzip-compressed when its name ends in .gz),
with a digest of its content that is checked on reading.

    {"sha256": <hex digest of the model's canonical JSON>, "model": {"form": ..., ...}}

A file whose content no longer matches its digest (changed after it was written, in
part or in whole) is refused, as is a file that is not a model file at all.  Writing
goes to a temporary name that is renamed into place, so a stopped run leaves either
the old file or the new one, never half of one.
"""
from __future__ import annotations

import gzip
import hashlib
import json
from pathlib import Path

from . import eq2, vt_local_quadratic, vt_quadratic, vt_spline
from .errors import ModelError

#: the model forms a file may hold, by the name written in it: the model-file room
#: dispatches to each form's module; no form imports this module back
FORMS = {vt_spline.FORM: vt_spline.SplineModel, vt_spline.FORM_PLAIN: vt_spline.SplineModel,
         vt_quadratic.FORM: vt_quadratic.VTModel,
         eq2.FORM: eq2.Eq2Model, vt_local_quadratic.FORM: vt_local_quadratic.LocalQuadModel}


def digest(body: dict) -> str:
    text = json.dumps(body, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def model_bytes(body: dict) -> bytes:
    """The file's bytes before compression."""
    return json.dumps({"sha256": digest(body), "model": body}, sort_keys=True,
                      separators=(",", ":")).encode()


def write_model_file(path: Path | str, body: dict) -> Path:
    from ..atomic import write_bytes_atomic
    p = Path(path)
    data = model_bytes(body)
    write_bytes_atomic(p, gzip.compress(data, mtime=0) if p.suffix == ".gz" else data)
    return p


def read_model_file(path: Path | str) -> dict:
    """The model's body, after checking the digest; ModelError naming the file."""
    p = Path(path)
    if not p.exists():
        raise ModelError(f"missing model file {p}")
    try:
        raw = p.read_bytes()
        doc = json.loads(gzip.decompress(raw) if p.suffix == ".gz" else raw)
        body, want = doc["model"], doc["sha256"]
        if not isinstance(body, dict):
            raise TypeError("the model is not a JSON object")
    except (KeyError, ValueError, TypeError, OSError, EOFError) as e:
        raise ModelError(f"{p}: not a model file ({type(e).__name__}: {e})") from None
    if digest(body) != want:
        raise ModelError(f"{p}: its content does not match its digest (the file was changed "
                         f"after it was written)")
    return body


def save_model(model, path: Path | str) -> Path:
    """Write `model` (of any form in FORMS) to its file: digest, atomic rename."""
    if type(model) not in FORMS.values():
        raise ModelError(f"{path}: a {type(model).__name__} is not a model form "
                         f"({', '.join(sorted(FORMS))})")
    return write_model_file(path, model.body())


def load_model(path: Path | str, form=None):
    """The model in a file, of whichever form it holds (`form`, a class of FORMS: the
    file must hold that form)."""
    body = read_model_file(path)
    cls = FORMS.get(body.get("form"))
    if cls is None:
        raise ModelError(f"{path}: unknown model form {body.get('form')!r}; known: {sorted(FORMS)}")
    if form is not None and cls is not form:
        raise ModelError(f"{path}: holds a {cls.__name__}, not a {form.__name__}")
    try:
        return cls.from_body(body)
    except ModelError as e:
        raise ModelError(f"{path}: {e}") from None
    except (KeyError, ValueError, TypeError, IndexError) as e:
        raise ModelError(f"{path}: not a model file ({type(e).__name__}: {e})") from None
