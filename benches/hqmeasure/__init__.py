from . import fourier, mixedmode, settling, startup, stress, waveform

__all__ = ["fourier", "mixedmode", "settling", "startup", "stress", "waveform"]
