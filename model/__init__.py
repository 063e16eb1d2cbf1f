"""Statistical lane model"""
