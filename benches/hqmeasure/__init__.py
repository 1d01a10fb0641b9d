from . import fourier, mixedmode, startup, stress, waveform

__all__ = ["fourier", "mixedmode", "startup", "stress", "waveform"]
