class JolifError(RuntimeError):
    pass
