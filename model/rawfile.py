"""ngspice raw-file reader."""
import numpy as np


class RawError(ValueError):
    pass


def read(path):
    with open(path, "rb") as f:
        data = f.read()
    pos, header = 0, {}
    names = []
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends without Binary: or Values:")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.startswith("Variables:"):
            try:
                nvar = int(header["No. Variables"])
            except (KeyError, ValueError):
                raise RawError(f"{path}: no variable count before Variables:")
            for _ in range(nvar):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(parts) < 3:
                    raise RawError(f"{path}: bad variable line {parts}")
                names.append(parts[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            k, v = line.split(":", 1)
            header[k.strip()] = v.strip()
    try:
        npts = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count")
    nvar = len(names)
    if nvar == 0:
        raise RawError(f"{path}: no variables")
    is_complex = "complex" in header.get("Flags", "").lower()
    if binary:
        width = 16 if is_complex else 8
        need = npts * nvar * width
        body = data[pos:pos + need]
        if len(body) != need:
            raise RawError(f"{path}: truncated: {len(body)} of {need} bytes")
        arr = np.frombuffer(body, dtype="<f8")
        if is_complex:
            arr = arr[0::2]
        arr = arr.reshape(npts, nvar)
    else:
        tokens = data[pos:].decode("latin-1").split()
        arr = np.empty((npts, nvar))
        k = 0
        try:
            for p in range(npts):
                if int(tokens[k]) != p:
                    raise RawError(f"{path}: point {p} out of order")
                k += 1
                for v in range(nvar):
                    arr[p, v] = float(tokens[k].split(",")[0])
                    k += 1
        except (IndexError, ValueError) as e:
            raise RawError(f"{path}: values garbled or cut short ({e})")
    if not np.all(np.isfinite(arr)):
        raise RawError(f"{path}: non-finite values")
    return {n: arr[:, i] for i, n in enumerate(names)}
