class BlocksError(RuntimeError):
    pass
