"""meitune time-domain model"""
