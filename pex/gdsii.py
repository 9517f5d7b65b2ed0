import struct

HEADER, ENDLIB, STRNAME = 0x00, 0x04, 0x06


class StreamError(ValueError):
    pass


def cell_names(path):
    """Names of the structures in a GDSII stream file, read record by record."""
    data = path.read_bytes()
    if data[:2] == b"\x1f\x8b":
        raise StreamError(f"{path} is compressed; a plain GDSII stream is expected")
    if len(data) < 4 or data[2] != HEADER:
        raise StreamError(f"{path} does not start with a GDSII HEADER record")
    names, offset = [], 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise StreamError(f"{path} ends inside a record header at byte {offset}")
        length, kind = struct.unpack_from(">HB", data, offset)
        if length < 4 or length % 2:
            raise StreamError(f"{path} has a record of length {length} at byte {offset}")
        if offset + length > len(data):
            raise StreamError(f"{path} ends inside a record at byte {offset}")
        if kind == STRNAME:
            names.append(data[offset + 4:offset + length].rstrip(b"\0").decode("ascii", "replace"))
        if kind == ENDLIB:
            return names
        offset += length
    raise StreamError(f"{path} has no ENDLIB record")
