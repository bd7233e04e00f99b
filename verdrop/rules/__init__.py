"""Layout rules that extraction cannot see: closed guard rings and row dummies."""
