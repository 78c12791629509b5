"""cairn-thermo temperature sensor: conversion, calibration search and bench helpers."""
