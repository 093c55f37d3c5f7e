"""Phase-domain model and waveform measurements"""
