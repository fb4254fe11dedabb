"""sultdc behavioural model"""
