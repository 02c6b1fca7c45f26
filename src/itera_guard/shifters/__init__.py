"""Level shifters: conversion benches for the VddL -> VddH up-converters."""
